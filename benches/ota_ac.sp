watcds ota_ac: loop gain of the subtractor on the real read path at a dark, a bright and a parked read

.include cells/bank_bus.spice

* Middlebrook's method: a voltage run through the 0 V probe between the OTA output and out
* and a current run into out give T = (Tv Ti - 1) / (Tv + Ti + 2) without opening the loop.

* one loop for each read point, each with its own bias, bus loads and strip so the three do not couple
* sel, park and their complements are the static levels that the level shifters hold in a read.
* hs_level is the level that the selected column's signal hold node samples.
.subckt loop out vref avdd vss sel sel_b park park_b hs_level vpark floor
IBIAS avdd ibias 10u
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss bias
VRST vrst vss 2.5

* strip with column 0 selected, sample and crowbar switches open, no pixels on the column lines
XSTRIP floor col1 col2 col3 vss avdd vss avdd sel vss vss vss sel_b avdd avdd avdd
+ vss vss vss vss avdd avdd avdd avdd ibias vbnc vclamp vbp far_s far_r avdd vss strip

* hold nodes
* 1 Gohm puts each hold node's pole near 160 Hz, far below the OTA's first pole (about
* 40 kHz), so in AC the hold capacitors float as in a read. At 100 Gohm the operating point
* falls back to a transient one that leaves the hold nodes near 0 V, and at 10 Gohm the
* junction leakage at 85 C lifts them by up to 40 mV. The names reach into the strip's
* extraction, and the checks below confirm that the resistors set the hold nodes.
RHS0 xstrip.xc0_hs hs_level 1G
RHR0 xstrip.xc0_hr vpark 1G
RHS1 xstrip.xc1_hs vpark 1G
RHR1 xstrip.xc1_hr vpark 1G
RHS2 xstrip.xc2_hs vpark 1G
RHR2 xstrip.xc2_hr vpark 1G
RHS3 xstrip.xc3_hs vpark 1G
RHR3 xstrip.xc3_hr vpark 1G

* bank buses with the strip at the far end, bus loads and park path at the near end,
* which takes the subtractor's names in_s and in_r
XBUSS in_s far_s vpark vbp avdd vss bank_bus columns=124
XBUSR in_r far_r vpark vbp avdd vss bank_bus columns=124
XLOAD in_s in_r vbp vpark park park_b avdd vss bus_load

* subtractor with the probe at the OTA output
* The four resistors copy XR1 to XR4 of cells/subtractor.spice exactly.
XOTA inp inn drive vbo avdd vss ota
VPROBE drive out 0
XR1 in_s inn vss rhigh w=2u l=6.95u b=0
XR2 inn out vss rhigh w=2u l=6.95u b=0
XR3 in_r inp vss rhigh w=2u l=6.95u b=0
XR4 inp vref vss rhigh w=2u l=6.95u b=0

CLOAD out vss 5p
IINJ vss out dc 0
.ends loop

VDD avdd 0 {vdd}
VREF vref 0 1.5

* read points
* Dark: both hold nodes at the bias block's replica of the dark column level.
* Bright: the signal hold node at column 0's own line, which with no pixel on it sits on the
* clamp floor, as a saturated pixel's line does.
XDARK out_dark vref avdd 0 avdd 0 0 avdd vpark_dark vpark_dark floor_dark loop
XBRIGHT out_bright vref avdd 0 avdd 0 0 avdd floor_bright vpark_bright floor_bright loop
XPARK out_park vref avdd 0 0 avdd avdd 0 vpark_park vpark_park floor_park loop

.control
set num_threads=1
op

* operating point of each loop
foreach point dark bright park
  set bus_s_node = x{$point}.in_s
  set bus_r_node = x{$point}.in_r
  set hold_s_node = x{$point}.xstrip.xc0_hs
  set hold_r_node = x{$point}.xstrip.xc0_hr
  let out = v(out_$point)
  let bus_s = v($bus_s_node)
  let bus_r = v($bus_r_node)
  let hold_s = v($hold_s_node)
  let hold_r = v($hold_r_node)
  echo "out_{$point}_v = $&out"
  echo "bus_s_{$point}_v = $&bus_s"
  echo "bus_r_{$point}_v = $&bus_r"
  echo "hold_s_{$point}_v = $&hold_s"
  echo "hold_r_{$point}_v = $&hold_r"
end

* hold levels
* The hold nodes must sit on their levels, which a transient fallback of the operating point
* would not give. Leakage at 85 C moves them by up to 4 mV, so each point may sum to 20 mV.
* The bright point's bus_s must sit well below its bus_r, which it does only if the resistor
* reaches the extracted hold node and not a node of its own.
let dark_error = abs(v(xdark.xstrip.xc0_hs) - v(vpark_dark)) + abs(v(xdark.xstrip.xc0_hr) - v(vpark_dark))
let bright_error = abs(v(xbright.xstrip.xc0_hs) - v(floor_bright)) + abs(v(xbright.xstrip.xc0_hr) - v(vpark_bright))
let park_error = abs(v(xpark.xstrip.xc0_hs) - v(vpark_park)) + abs(v(xpark.xstrip.xc0_hr) - v(vpark_park))
if dark_error < 20m and bright_error < 20m and park_error < 20m
else
  echo "ota_ac: the hold nodes are not at their levels"
  quit 1
end
let bright_step = v(xbright.in_r) - v(xbright.in_s)
if bright_step > 0.4
else
  echo "ota_ac: bus_s of the bright point is not below bus_r, so its hold node was not reached"
  quit 1
end

* voltage run, all three loops at once
foreach point dark bright park
  alter @v.x{$point}.vprobe[acmag] = 1
end
ac dec 50 1 10g
foreach point dark bright park
  set drive = x{$point}.drive
  let tv_$point = -v($drive) / v(out_$point)
end

* current run
foreach point dark bright park
  alter @v.x{$point}.vprobe[acmag] = 0
  alter @i.x{$point}.iinj[acmag] = 1
end
ac dec 50 1 10g

* worst of the three, from an impossible start
let phase_margin_deg = 1000

foreach point dark bright park
  * i(vprobe) flows from the OTA side into out, so the OTA side takes -i
  set probe = v.x{$point}.vprobe
  let ia = -i($probe)
  let ti = ia / (1 - ia)
  let lg = (ac1.tv_$point * ti - 1) / (ac1.tv_$point + ti + 2)
  let lg_db = db(lg)
  let lg_deg = 180 / pi * cph(lg)
  let start_db = lg_db[0]
  let start_deg = lg_deg[0]
  let least_db = vecmin(lg_db)
  wrdata loop_{$point}.dat lg_db lg_deg

  * Every check is written so that it passes only on a vector that exists, because a
  * missing vector reads as false.
  if start_db > 0
  else
    echo "ota_ac: the $point loop gain is not above 0 dB at 1 Hz, so there is no crossing"
    quit 1
  end
  if abs(start_deg) < 10
  else
    echo "ota_ac: the $point loop phase at 1 Hz is not near 0 deg, so the feedback sign is wrong"
    quit 1
  end
  if least_db < 0
  else
    echo "ota_ac: the $point loop gain never falls below 0 dB up to 10 GHz, so there is no crossing"
    quit 1
  end

  * A failed meas keeps any earlier value, so each result starts from an impossible one
  * that the checks below reject.
  let cross_hz_$point = -1
  let cross_deg_$point = 1000
  meas ac cross_hz_$point when lg_db=0 fall=1
  meas ac cross_deg_$point find lg_deg at=cross_hz_$point
  let cross_hz = cross_hz_$point
  let cross_deg = cross_deg_$point
  if cross_hz > 0
    let ugf = cross_hz / 1e6
  else
    echo "ota_ac: no 0 dB crossing found at the $point point"
    quit 1
  end
  if cross_deg < 1000
    let margin = 180 + cross_deg
  else
    echo "ota_ac: no phase found at the $point crossing"
    quit 1
  end

  echo "phase_margin_{$point}_deg = $&margin"
  echo "ugf_{$point}_mhz = $&ugf"
  echo "dc_gain_{$point}_db = $&start_db"
  if margin < phase_margin_deg
    let phase_margin_deg = margin
  end
end

if phase_margin_deg < 1000
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "ota_ac: no phase margin found"
  quit 1
end
.endc
.end
