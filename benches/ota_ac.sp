watcds ota_ac: loop gain of the subtractor with its 5 pF load at a dark, a bright and a parked read

* Middlebrook's method: a voltage run through the 0 V probe between the OTA output and out
* and a current run into out give T = (Tv Ti - 1) / (Tv + Ti + 2) without opening the loop.

* bus levels
* The bright point's sources sit 0.8 V apart. After the drops across the 700 ohm the bus
* nodes are about 0.7 V apart and out sits near 2.2 V.
* vbus_park is the parked bus that the channel bench prints at tt (park_bus_s_v, 2.355 V).
* An operating point of bias, bus_load and the subtractor puts it at 2.26 V at ff_hot and
* 2.41 V at ss_cold.
.param vbus_dark=2.3 vbus_bright_s=1.5 vbus_park=2.35

* one loop for each read point, each with its own bias so the three do not couple
.subckt loop out vref avdd vss bus_r_level=2.3 bus_s_level=2.3
IBIAS avdd ibias 10u
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss bias
VRST vrst vss 2.5

* buses: follower output resistance and wire load
VINR inr_src vss {bus_r_level}
RINR inr_src in_r 700
CINR in_r vss 3p
VINS ins_src vss {bus_s_level}
RINS ins_src in_s 700
CINS in_s vss 3p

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

XDARK out_dark vref avdd 0 loop bus_r_level={vbus_dark} bus_s_level={vbus_dark}
XBRIGHT out_bright vref avdd 0 loop bus_r_level={vbus_dark} bus_s_level={vbus_bright_s}
XPARK out_park vref avdd 0 loop bus_r_level={vbus_park} bus_s_level={vbus_park}

.control
set num_threads=1
op
foreach point dark bright park
  let out = v(out_$point)
  echo "out_{$point}_v = $&out"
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
