* photodiode junction for the benches
* Area capacitance and saturation current of the kit's N+/p-substrate junction (darea in its
* diodes.lib), without that model's series resistance and breakdown leakage, which stall
* ngspice at start-up and near zero bias. The sidewall adds under 2% and is left out. Area in um2.
.model pdjunction D (cjo=9.371e-16 m=0.3036 vj=0.696 is=2.3e-19 n=1.009 fc=0.5)
