* kolmad fine code driver
.subckt fine_driver f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 vdd vss
* One inverter a bit at the head of the line for its five fine banks. A high
* code bit drives ck low, which adds the varactors' Miller charge, so code 0 is
* the fastest. Each bank's own driver had one fin a varactor to hold ck still;
* this one has five times those fins for the five banks, and ck carries the
* five banks' 0.15 fF of wire a bit (the unit's y wires stay in the banks).

* bit 0: 1 unit varactor in each of five banks, 5 fins
Nc0n c0 f0 vss vss nmos_lvt l=20n nfin=5
Nc0p c0 f0 vdd vdd pmos_lvt l=20n nfin=5
Cwc0 c0 vss {5*0.15f*wirescale*cspread}

* bit 1: 2 unit varactors in each of five banks, 10 fins
Nc1n c1 f1 vss vss nmos_lvt l=20n nfin=10
Nc1p c1 f1 vdd vdd pmos_lvt l=20n nfin=10
Cwc1 c1 vss {5*0.15f*wirescale*cspread}

* bit 2: 4 unit varactors in each of five banks, 20 fins
Nc2n c2 f2 vss vss nmos_lvt l=20n nfin=20
Nc2p c2 f2 vdd vdd pmos_lvt l=20n nfin=20
Cwc2 c2 vss {5*0.15f*wirescale*cspread}

* bit 3: 8 unit varactors in each of five banks, 40 fins
Nc3n c3 f3 vss vss nmos_lvt l=20n nfin=40
Nc3p c3 f3 vdd vdd pmos_lvt l=20n nfin=40
Cwc3 c3 vss {5*0.15f*wirescale*cspread}

* bit 4: 16 unit varactors in each of five banks, 80 fins
Nc4n c4 f4 vss vss nmos_lvt l=20n nfin=80
Nc4p c4 f4 vdd vdd pmos_lvt l=20n nfin=80
Cwc4 c4 vss {5*0.15f*wirescale*cspread}

* bit 5: 32 unit varactors in each of five banks, 160 fins
Nc5n c5 f5 vss vss nmos_lvt l=20n nfin=160
Nc5p c5 f5 vdd vdd pmos_lvt l=20n nfin=160
Cwc5 c5 vss {5*0.15f*wirescale*cspread}

.ends fine_driver
