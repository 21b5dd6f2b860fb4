* kolmad TSPC flip-flop, rising edge
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt tspc_dff d clk q qb vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* Sizes follow the ion column of tables/nmos_lvt_tt.csv and tables/pmos_lvt_tt.csv
* (43 uA and 39 uA a fin) and about 0.06 fF of gate a fin.

* input stage, x = not d while clk is low
* 2 fins each in the p stack, so the pair pulls x up as fast as the 1 fin n pulls it down
Np1 a d vdd vdd pmos_lvt l=20n nfin=2
Np2 x clk a vdd pmos_lvt l=20n nfin=2
Nn1 x d vss vss nmos_lvt l=20n nfin=1
Cwx x vss {0.15f*wirescale*cspread}

* precharged stage
* 1 fin precharge: y has half a cycle (over 60 ps at 8 GHz) to rise.
* 2 fin stack: y must fall well ahead of qb, because qb dips while y is still high
* after a clock edge that keeps qb high. With 2 fins the dip stays near 0.2 V at ss.
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1
Nn2 y x b vss nmos_lvt l=20n nfin=2
Nn3 b clk vss vss nmos_lvt l=20n nfin=2
Cwy y vss {0.15f*wirescale*cspread}

* output stage, qb = not d sampled
* 2 fins each: about 0.6 fF on qb (wire, inverter, up to two gates) turns in 10 ps at tt
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2
Nn4 qb y c vss nmos_lvt l=20n nfin=2
Nn5 c clk vss vss nmos_lvt l=20n nfin=2
Cwqb qb vss {0.15f*wirescale*cspread}

* q buffer
* 1 fin: two or three 1 to 2 fin gates, 9 ps into 0.5 fF in tables/inverter_delay_tt.csv
Nn6 q qb vss vss nmos_lvt l=20n nfin=1
Np6 q qb vdd vdd pmos_lvt l=20n nfin=1
Cwq q vss {0.15f*wirescale*cspread}
* stack nodes carry their diffusion and wire too
Cwa a vss {0.15f*wirescale*cspread}
Cwb b vss {0.15f*wirescale*cspread}
Cwc c vss {0.15f*wirescale*cspread}

* device parasitics
Cpgd d vss {3*cgfin + 2*cgnet}
Cpgclk clk vss {7*cgfin + 2*cgnet}
Cpgx x vss {2*cgfin + cgnet}
Cpgy y vss {4*cgfin + 2*cgnet}
Cpgqb qb vss {2*cgfin + 2*cgnet}
Cpda a vss {4*cdfin + cdnet}
Cpdx x vss {3*cdfin + 2*cdnet}
Cpdy y vss {3*cdfin + 2*cdnet}
Cpdb b vss {4*cdfin + cdnet}
Cpdqb qb vss {4*cdfin + 2*cdnet}
Cpdc c vss {4*cdfin + cdnet}
Cpdq q vss {2*cdfin + 2*cdnet}
Cpmda d a {2*cgdfin}
Cpmclkx clk x {2*cgdfin}
Cpmdx d x {cgdfin}
Cpmclky clk y {cgdfin}
Cpmxy x y {2*cgdfin}
Cpmclkb clk b {2*cgdfin}
Cpmyqb y qb {4*cgdfin}
Cpmclkc clk c {2*cgdfin}
Cpmqbq qb q {2*cgdfin}
.ends tspc_dff
