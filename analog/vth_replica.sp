* kolmad detector threshold reference
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt vth_replica out vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* ring_inv's 1:1 ratio at 1 fin a side sits at the ring's switching threshold (0.34 V at tt)
* on 5 uA, and the pair's 130 uS there (tables at 0.35 V) sets the output resistance
Nn out out vss vss nmos_lvt l=20n nfin=1
Np out out vdd vdd pmos_lvt l=20n nfin=1

* decoupling
* With 20 fF the detector's kickback moves out by about 1 mV, and it has settled to
* 0.02 mV well before the next decision (7.7 kohm, 0.15 ns)
Cdecouple out vss {20f*cspread}
Cw out vss {0.15f*wirescale*cspread}

* device parasitics
Cpgout out vss {2*cgfin + 2*cgnet}
Cpdout out vss {2*cdfin + 2*cdnet}
.ends vth_replica
