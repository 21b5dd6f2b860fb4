* kolmad detector: strong-arm latch with set-reset latch
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt saff clk inp inn q qb vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* clocked tail
* 4 fins, twice a pair device, so the pair and not the tail sets the integration current
Ntail tail clk vss vss nmos_lvt l=20n nfin=4

* input pair
* 2 fins each, about 0.1 fF of gate on fb. Kickback and load move fb's edge by 0.01 ps.
* With fb low only inn conducts, at 0.34 V, so a fast ring's decision takes about 36 ps at
* tt against 9 ps for a slow ring. Both are far inside the 4 ns the logic allows.
Ninp xp inp tail vss nmos_lvt l=20n nfin=2
Ninn xn inn tail vss nmos_lvt l=20n nfin=2

* regenerative latch
* 2 fins a side, equal to the pair, so the latch loads xp and xn no more than the pair does
Nlatnp sn rn xp vss nmos_lvt l=20n nfin=2
Nlatnn rn sn xn vss nmos_lvt l=20n nfin=2
Nlatpp sn rn vdd vdd pmos_lvt l=20n nfin=2
Nlatpn rn sn vdd vdd pmos_lvt l=20n nfin=2

* precharge
* 1 fin each: a 2 ns low phase restores every node many times over
Nprep sn clk vdd vdd pmos_lvt l=20n nfin=1
Npren rn clk vdd vdd pmos_lvt l=20n nfin=1
Nprexp xp clk vdd vdd pmos_lvt l=20n nfin=1
Nprexn xn clk vdd vdd pmos_lvt l=20n nfin=1

* output isolation
* Each latch output drives one inverter, always from the same state, because a set-reset
* latch hung straight on sn and rn loads them by the state q was left in and carries
* the last decision into the next one (more than 0.2 ps of hysteresis). 2 fins a side.
Nsetn set sn vss vss nmos_lvt l=20n nfin=2
Nsetp set sn vdd vdd pmos_lvt l=20n nfin=2
Nresetn reset rn vss vss nmos_lvt l=20n nfin=2
Nresetp reset rn vdd vdd pmos_lvt l=20n nfin=2

* set-reset latch, q = nor(reset, qb), qb = nor(set, q)
* 2 n fins and 4 series p fins in each NOR to drive q's tap_inv within a few ps
Nqn1 q reset vss vss nmos_lvt l=20n nfin=2
Nqn2 q qb vss vss nmos_lvt l=20n nfin=2
Nqp1 nq reset vdd vdd pmos_lvt l=20n nfin=4
Nqp2 q qb nq vdd pmos_lvt l=20n nfin=4
Nqbn1 qb set vss vss nmos_lvt l=20n nfin=2
Nqbn2 qb q vss vss nmos_lvt l=20n nfin=2
Nqbp1 nqb set vdd vdd pmos_lvt l=20n nfin=4
Nqbp2 qb q nqb vdd pmos_lvt l=20n nfin=4

Cwtail tail vss {0.15f*wirescale*cspread}
Cwxp xp vss {0.15f*wirescale*cspread}
Cwxn xn vss {0.15f*wirescale*cspread}
Cwsn sn vss {0.15f*wirescale*cspread}
Cwrn rn vss {0.15f*wirescale*cspread}
Cwset set vss {0.15f*wirescale*cspread}
Cwreset reset vss {0.15f*wirescale*cspread}
Cwnq nq vss {0.15f*wirescale*cspread}
Cwnqb nqb vss {0.15f*wirescale*cspread}
Cwq q vss {0.15f*wirescale*cspread}
Cwqb qb vss {0.15f*wirescale*cspread}

* device parasitics
Cpgclk clk vss {8*cgfin + 2*cgnet}
Cpginp inp vss {2*cgfin + cgnet}
Cpginn inn vss {2*cgfin + cgnet}
Cpgrn rn vss {8*cgfin + 2*cgnet}
Cpgsn sn vss {8*cgfin + 2*cgnet}
Cpgset set vss {6*cgfin + 2*cgnet}
Cpgreset reset vss {6*cgfin + 2*cgnet}
Cpgq q vss {6*cgfin + 2*cgnet}
Cpgqb qb vss {6*cgfin + 2*cgnet}
Cpdtail tail vss {8*cdfin + cdnet}
Cpdxp xp vss {5*cdfin + 2*cdnet}
Cpdxn xn vss {5*cdfin + 2*cdnet}
Cpdrn rn vss {5*cdfin + 2*cdnet}
Cpdsn sn vss {5*cdfin + 2*cdnet}
Cpdset set vss {4*cdfin + 2*cdnet}
Cpdreset reset vss {4*cdfin + 2*cdnet}
Cpdq q vss {8*cdfin + 2*cdnet}
Cpdqb qb vss {8*cdfin + 2*cdnet}
Cpdnq nq vss {8*cdfin + cdnet}
Cpdnqb nqb vss {8*cdfin + cdnet}
Cpmclktail clk tail {4*cgdfin}
Cpminpxp inp xp {2*cgdfin}
Cpminnxn inn xn {2*cgdfin}
Cpmrnsn rn sn {8*cgdfin}
Cpmclksn clk sn {cgdfin}
Cpmclkrn clk rn {cgdfin}
Cpmclkxp clk xp {cgdfin}
Cpmclkxn clk xn {cgdfin}
Cpmsnset sn set {4*cgdfin}
Cpmrnreset rn reset {4*cgdfin}
Cpmresetq reset q {2*cgdfin}
Cpmqbq qb q {12*cgdfin}
Cpmresetnq reset nq {4*cgdfin}
Cpmsetqb set qb {2*cgdfin}
Cpmsetnqb set nqb {4*cgdfin}
.ends saff
