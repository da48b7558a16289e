* watcds bank bus: one bus of a 128-column bank as a distributed RC line

* bank and bus figures
* Pitch, width and sheet resistance are those of the redrawn column, TopMetal2 between vss
* shields (the kit's ITF gives 0.011 ohm/sq at typical, so the line errs high).
.param bus_columns=128 bus_pitch=22u bus_width=3u bus_sheet=0.0145
.param bus_column_ohm={bus_sheet*bus_pitch/bus_width}

* select switches of one column on one bus, junction areas on the bus side (ad, pd) and on the
* follower side (as, ps), from the present strip's extraction (build/extracted/strip.spice)
.param bus_pmos_ad=6.84p bus_pmos_pd=37.52u bus_pmos_as=9.54p bus_pmos_ps=56.12u
.param bus_nmos_ad=1.52p bus_nmos_pd=8.76u bus_nmos_as=2.72p bus_nmos_ps=17.36u

* those switches off, from an AC run of the kit's models at the dark bus level (2.35 V, tt)
.param bus_switch_cap=14.4f

* shielded wire a column: the rest of the 3 pF bus estimate, until the redrawn slice is extracted
.param bus_total=3p
.param bus_column_wire={bus_total/bus_columns - bus_switch_cap}

* near: the bus loads, park path and subtractor; far: the column(s) under test, 127 pitches away.
* columns: the bank's other columns, spread along the line.
.subckt bank_bus near far vpark vbp avdd vss columns=124
.param share={columns/8}
.param fingers={max(1, floor(share + 0.5))}
.param segment_ohm={(bus_columns - 1)*bus_column_ohm/8}

* idle follower source, a copy of a column's follower and its 1.5 uA hold
* It sets the follower side of every off switch below and draws 5 uW, which the power deck counts.
XMF vss vpark idle idle sg13_hv_pmos w=40u l=0.5u ng=4 as=3.4p ad=4.76p ps=20.68u pd=28.56u
XMH idle vbp avdd avdd sg13_hv_pmos w=0.75u l=1u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* eight segments, each a column share of select switches, off, and wire at its middle
R0 near n1 {segment_ohm/2}
XP1 n1 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN1 n1 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW1 n1 vss {bus_column_wire*share}
R1 n1 n2 {segment_ohm}
XP2 n2 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN2 n2 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW2 n2 vss {bus_column_wire*share}
R2 n2 n3 {segment_ohm}
XP3 n3 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN3 n3 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW3 n3 vss {bus_column_wire*share}
R3 n3 n4 {segment_ohm}
XP4 n4 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN4 n4 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW4 n4 vss {bus_column_wire*share}
R4 n4 n5 {segment_ohm}
XP5 n5 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN5 n5 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW5 n5 vss {bus_column_wire*share}
R5 n5 n6 {segment_ohm}
XP6 n6 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN6 n6 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW6 n6 vss {bus_column_wire*share}
R6 n6 n7 {segment_ohm}
XP7 n7 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN7 n7 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW7 n7 vss {bus_column_wire*share}
R7 n7 n8 {segment_ohm}
XP8 n8 avdd idle avdd sg13_hv_pmos w={36u*share} l=0.4u ng={4*fingers}
+ ad={bus_pmos_ad*share} pd={bus_pmos_pd*share} as={bus_pmos_as*share} ps={bus_pmos_ps*share}
XN8 n8 vss idle vss sg13_hv_nmos w={8u*share} l=0.45u ng={2*fingers}
+ ad={bus_nmos_ad*share} pd={bus_nmos_pd*share} as={bus_nmos_as*share} ps={bus_nmos_ps*share}
CW8 n8 vss {bus_column_wire*share}
R8 n8 far {segment_ohm/2}
.ends bank_bus
