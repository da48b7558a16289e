watcds ota_ac: loop gain of the subtractor with its 5 pF load, by double injection at the OTA output

.include cells/subtractor.spice

* Middlebrook's method: a voltage run through Vloop inside the subtractor and a current run
* into out give T = (Tv Ti - 1) / (Tv + Ti + 2) without opening the loop. The dark point,
* with the buses at 2.3 V, is where the OTA sinks the most feedback current and where the
* phase margin was lowest in sweeps of both buses.

VDD avdd 0 {vdd}
IBIAS avdd ibias 10u
XBIAS ibias vref vrst vbn vbnc vclamp vbp vbo vpark avdd 0 bias

* buses: follower output resistance and wire load
VINR inr_src 0 2.3
RINR inr_src in_r 700
CINR in_r 0 3p
VINS ins_src 0 2.3
RINS ins_src in_s 700
CINS in_s 0 3p
VREF vref 0 1.5
VRST vrst 0 2.5

XSUB in_r in_s vref out vbo avdd 0 subtractor
CLOAD out 0 5p
IINJ 0 out dc 0

.control
set num_threads=1
op
alter @v.xsub.vloop[acmag] = 1
ac dec 50 1 10g
let tv = -v(xsub.ota_out) / v(out)
alter @v.xsub.vloop[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 50 1 10g
* i(v.xsub.vloop) flows from the ota side into out, so the ota side takes -i
let ia = -i(v.xsub.vloop)
let ti = ia / (1 - ia)
let lg = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let lg_db = db(lg)
let lg_deg = 180 / pi * cph(lg)
let lg_start_db = lg_db[0]
let lg_least_db = vecmin(lg_db)
if lg_start_db > 0
  if lg_least_db < 0
    meas ac lg_cross_hz when lg_db=0 fall=1
    meas ac lg_cross_deg find lg_deg at=lg_cross_hz
    let phase_margin_deg = 180 + lg_cross_deg
    let ugf_mhz = lg_cross_hz / 1e6
    let dc_gain_db = lg_start_db
    print phase_margin_deg
    print ugf_mhz
    print dc_gain_db
  else
    echo "ota_ac: the loop gain never falls below 0 dB up to 10 GHz, so there is no crossing"
    quit 1
  end
else
  echo "ota_ac: the loop gain is below 0 dB at 1 Hz, so there is no crossing"
  quit 1
end
.endc
.end
