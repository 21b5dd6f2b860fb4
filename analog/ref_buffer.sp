* kolmad reference buffer
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt ref_buffer in refi refs refc b0 b1 b2 b3 b4 b5 b6 vdd vss refi_length=3.8 refs_length=2.6 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* input stage
* 2 fins a side keep the load on the 500 ohm source near 0.3 fF with parasitics (0.15 ps)
Nan a in vss vss nmos_lvt l=20n nfin=2
Nap a in vdd vdd pmos_lvt l=20n nfin=2

* logic clock
* 2 fins a side drive the bridge's tap_inv at fanout 2
Ncn refc a vss vss nmos_lvt l=20n nfin=2
Ncp refc a vdd vdd pmos_lvt l=20n nfin=2

* detector clock delay
* Six stages stand for the replica's two mux drive stages and the part of the replica's
* decision time that comes after the saff's sampling instant. The 1-fin stages are the trim
* (about 2 ps for one fin either way), set so that refi falls at the sampling instant. With
* the device parasitics the mux drive into the mux's gates took 15 ps more than four stages
* gave, so d5 and d6 were added (skew bench, tt).
Nd1n d1 a vss vss nmos_lvt l=20n nfin=2
Nd1p d1 a vdd vdd pmos_lvt l=20n nfin=2
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=2
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=2
Nd3n d3 d2 vss vss nmos_lvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_lvt l=20n nfin=1
Nd4n d4 d3 vss vss nmos_lvt l=20n nfin=2
Nd4p d4 d3 vdd vdd pmos_lvt l=20n nfin=2
Nd5n d5 d4 vss vss nmos_lvt l=20n nfin=1
Nd5p d5 d4 vdd vdd pmos_lvt l=20n nfin=1
Nd6n d6 d5 vss vss nmos_lvt l=20n nfin=2
Nd6p d6 d5 vdd vdd pmos_lvt l=20n nfin=2

* detector clock driver
* 4 fins a side into the saff's 8 fins of clock gate and the counter's input inverter
* (a 6 ps edge). Every extra fF on refs makes the skew about 2.7 ps more negative.
Nsn refs d6 vss vss nmos_lvt l=20n nfin=4
Nsp refs d6 vdd vdd pmos_lvt l=20n nfin=4

* replica clock driver
* The same as the refs driver, into the replica's copy of the saff clock pins and a copy
* of the counter's 1-fin input inverter on refs
Nkn rclk a vss vss nmos_lvt l=20n nfin=4
Nkp rclk a vdd vdd pmos_lvt l=20n nfin=4
Nkdn kdummy rclk vss vss nmos_lvt l=20n nfin=1
Nkdp kdummy rclk vdd vdd pmos_lvt l=20n nfin=1

* replica threshold
* ring_inv's 1:1 ratio at 1 fin a side, as in vth_replica
Nbn rbias rbias vss vss nmos_lvt l=20n nfin=1
Nbp rbias rbias vdd vdd pmos_lvt l=20n nfin=1

* replica of the saff
* The saff's tail, pair, latch and precharge, with the pair held as fb is just before the
* reference edge (inp high, inn at the ring threshold). rsn falls as the saff's sn does for
* a late ring. That decision time scales over corners like the saff's sampling instant (1.27
* and 0.82 of tt at ss and ff, against 1.29 and 0.80), which the pair's drain alone does not
* (1.13 and 0.83).
Nrtail rtail rclk vss vss nmos_lvt l=20n nfin=4
Nrinp rxp vdd rtail vss nmos_lvt l=20n nfin=2
Nrinn rxn rbias rtail vss nmos_lvt l=20n nfin=2
Nrlatnp rsn rrn rxp vss nmos_lvt l=20n nfin=2
Nrlatnn rrn rsn rxn vss nmos_lvt l=20n nfin=2
Nrlatpp rsn rrn vdd vdd pmos_lvt l=20n nfin=2
Nrlatpn rrn rsn vdd vdd pmos_lvt l=20n nfin=2
Nrprep rsn rclk vdd vdd pmos_lvt l=20n nfin=1
Nrpren rrn rclk vdd vdd pmos_lvt l=20n nfin=1
Nrprexp rxp rclk vdd vdd pmos_lvt l=20n nfin=1
Nrprexn rxn rclk vdd vdd pmos_lvt l=20n nfin=1

* rrn load, a copy of the saff's reset inverter
Nrdn rdummy rrn vss vss nmos_lvt l=20n nfin=2
Nrdp rdummy rrn vdd vdd pmos_lvt l=20n nfin=2

* mux drive
* r1 at 6 fins a side squares up the replica's slow edge. 24 fins on refi give about a 15 ps
* fall into the mux's 260 fins of gate and the counter's input at band 0; the band replica
* below slows it with the band as the ring's edge slows.
Nr1n r1 rsn vss vss nmos_lvt l=20n nfin=6
Nr1p r1 rsn vdd vdd pmos_lvt l=20n nfin=6
Nr2n refi r1 vss vss nmos_lvt l=20n nfin=24
Nr2p refi r1 vdd vdd pmos_lvt l=20n nfin=24

Cwa a vss {0.15f*wirescale*cspread}
Cwrefc refc vss {0.15f*wirescale*cspread}
Cwd1 d1 vss {0.15f*wirescale*cspread}
Cwd2 d2 vss {0.15f*wirescale*cspread}
Cwd3 d3 vss {0.15f*wirescale*cspread}
Cwd4 d4 vss {0.15f*wirescale*cspread}
Cwd5 d5 vss {0.15f*wirescale*cspread}
Cwd6 d6 vss {0.15f*wirescale*cspread}
Cwrefs refs vss {0.15f*wirescale*cspread}
Cwrclk rclk vss {0.15f*wirescale*cspread}
Cwkdummy kdummy vss {0.15f*wirescale*cspread}
Cwrbias rbias vss {0.15f*wirescale*cspread}
Cwrtail rtail vss {0.15f*wirescale*cspread}
Cwrxp rxp vss {0.15f*wirescale*cspread}
Cwrxn rxn vss {0.15f*wirescale*cspread}
Cwrsn rsn vss {0.15f*wirescale*cspread}
Cwrrn rrn vss {0.15f*wirescale*cspread}
Cwrdummy rdummy vss {0.15f*wirescale*cspread}
Cwr1 r1 vss {0.15f*wirescale*cspread}
Cwrefi refi vss {0.15f*wirescale*cspread}

* band replica on refi
* The mux passes fb's slow edge later than refi's fast one, and fb slows as the band rises,
* so without a replica the injected edge sat 4.9 ps early at the 4 GHz band and 12.5 ps
* early at the 2 GHz band at tt (DR-19). Each band bit switches a capacitor onto refi in
* the band bank's arrangement: one plate on vss and the other switched onto refi by a
* transmission gate. Each bit's switched part (C with its plate's 4%, its 0.15 fF wire and
* the gate's parasitics, wires at 1.5 times their value) is 2^k times 0.358 fF.
* At 0.422 fF a unit, the bottom-plate replica's share of its bank, the skew was right at
* tt but 4.8 ps late at the 2 GHz band at ff, because the ff line spends 81 bands between
* 4 and 2 GHz against 50 at tt and 33 at ss. 0.358 fF a unit with 11 fF fixed below moves
* that error toward ss's early offset instead (doc/failures.md).
* The gates keep 1 fin a side for each 0.422 fF unit. At 2 fins the on gates' channel charge made
* refi's fall slow by 0.193 ps a band at tt against 0.158 with the bottom-plate replica, and
* 1 fin gives 0.163. The nmos gates take the band code lines, and a local inverter of about
* a sixth of the gate's fins drives each pmos gate.
Nrh0n hr0 b0 vss vss nmos_lvt l=20n nfin=1
Nrh0p hr0 b0 vdd vdd pmos_lvt l=20n nfin=1
Nrep0n refi b0 xr0 vss nmos_lvt l=20n nfin=1
Nrep0p refi hr0 xr0 vdd pmos_lvt l=20n nfin=1
Crep0 xr0 vss {0.0391f*cspread}
Cplxr0 xr0 vss {0.04*0.0391f*wirescale*cspread}
Cwhr0 hr0 vss {0.15f*wirescale*cspread}
Cwxr0 xr0 vss {0.15f*wirescale*cspread}

Nrh1n hr1 b1 vss vss nmos_lvt l=20n nfin=1
Nrh1p hr1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nrep1n refi b1 xr1 vss nmos_lvt l=20n nfin=2
Nrep1p refi hr1 xr1 vdd pmos_lvt l=20n nfin=2
Crep1 xr1 vss {0.3414f*cspread}
Cplxr1 xr1 vss {0.04*0.3414f*wirescale*cspread}
Cwhr1 hr1 vss {0.15f*wirescale*cspread}
Cwxr1 xr1 vss {0.15f*wirescale*cspread}

Nrh2n hr2 b2 vss vss nmos_lvt l=20n nfin=1
Nrh2p hr2 b2 vdd vdd pmos_lvt l=20n nfin=1
Nrep2n refi b2 xr2 vss nmos_lvt l=20n nfin=4
Nrep2p refi hr2 xr2 vdd pmos_lvt l=20n nfin=4
Crep2 xr2 vss {0.946f*cspread}
Cplxr2 xr2 vss {0.04*0.946f*wirescale*cspread}
Cwhr2 hr2 vss {0.15f*wirescale*cspread}
Cwxr2 xr2 vss {0.15f*wirescale*cspread}

Nrh3n hr3 b3 vss vss nmos_lvt l=20n nfin=1
Nrh3p hr3 b3 vdd vdd pmos_lvt l=20n nfin=1
Nrep3n refi b3 xr3 vss nmos_lvt l=20n nfin=8
Nrep3p refi hr3 xr3 vdd pmos_lvt l=20n nfin=8
Crep3 xr3 vss {2.155f*cspread}
Cplxr3 xr3 vss {0.04*2.155f*wirescale*cspread}
Cwhr3 hr3 vss {0.15f*wirescale*cspread}
Cwxr3 xr3 vss {0.15f*wirescale*cspread}

Nrh4n hr4 b4 vss vss nmos_lvt l=20n nfin=3
Nrh4p hr4 b4 vdd vdd pmos_lvt l=20n nfin=3
Nrep4n refi b4 xr4 vss nmos_lvt l=20n nfin=16
Nrep4p refi hr4 xr4 vdd pmos_lvt l=20n nfin=16
Crep4 xr4 vss {4.574f*cspread}
Cplxr4 xr4 vss {0.04*4.574f*wirescale*cspread}
Cwhr4 hr4 vss {0.15f*wirescale*cspread}
Cwxr4 xr4 vss {0.15f*wirescale*cspread}

Nrh5n hr5 b5 vss vss nmos_lvt l=20n nfin=5
Nrh5p hr5 b5 vdd vdd pmos_lvt l=20n nfin=5
Nrep5n refi b5 xr5 vss nmos_lvt l=20n nfin=32
Nrep5p refi hr5 xr5 vdd pmos_lvt l=20n nfin=32
Crep5 xr5 vss {9.411f*cspread}
Cplxr5 xr5 vss {0.04*9.411f*wirescale*cspread}
Cwhr5 hr5 vss {0.15f*wirescale*cspread}
Cwxr5 xr5 vss {0.15f*wirescale*cspread}

Nrh6n hr6 b6 vss vss nmos_lvt l=20n nfin=11
Nrh6p hr6 b6 vdd vdd pmos_lvt l=20n nfin=11
Nrep6n refi b6 xr6 vss nmos_lvt l=20n nfin=64
Nrep6p refi hr6 xr6 vdd pmos_lvt l=20n nfin=64
Crep6 xr6 vss {19.08f*cspread}
Cplxr6 xr6 vss {0.04*19.08f*wirescale*cspread}
Cwhr6 hr6 vss {0.15f*wirescale*cspread}
Cwxr6 xr6 vss {0.15f*wirescale*cspread}

* fixed load on refi
* An off gate shows refi far less than an off bottom-plate switch did (about 12 fF for the
* whole replica), and refs' delay chain was trimmed against that load. 8.8 fF put refi's
* fall within 0.1 ps of the bottom-plate replica's at tt from band 0 to band 64 with the
* 0.422 fF unit; the smaller unit takes 11 fF, which holds the 4 GHz band at tt.
Cfixrefi refi vss {11f*cspread}

* wires from doc/floorplan.md; the replica's clock carries the wire of the refs it copies
Cwirerefi refi vss {refi_length*0.174f*wirescale*cspread}
Cwirerefs refs vss {refs_length*0.147f*wirescale*cspread}
Cwirerclk rclk vss {refs_length*0.147f*wirescale*cspread}

* device parasitics
Cpgin in vss {4*cgfin + 2*cgnet}
Cpga a vss {16*cgfin + 2*cgnet}
Cpgd1 d1 vss {4*cgfin + 2*cgnet}
Cpgd2 d2 vss {2*cgfin + 2*cgnet}
Cpgd3 d3 vss {4*cgfin + 2*cgnet}
Cpgd4 d4 vss {2*cgfin + 2*cgnet}
Cpgd5 d5 vss {4*cgfin + 2*cgnet}
Cpgd6 d6 vss {8*cgfin + 2*cgnet}
Cpgrclk rclk vss {10*cgfin + 2*cgnet}
Cpgrbias rbias vss {4*cgfin + 2*cgnet}
Cpgrrn rrn vss {8*cgfin + 2*cgnet}
Cpgrsn rsn vss {16*cgfin + 2*cgnet}
Cpgr1 r1 vss {48*cgfin + 2*cgnet}
Cpgb0 b0 vss {3*cgfin + 2*cgnet}
Cpgb1 b1 vss {4*cgfin + 2*cgnet}
Cpgb2 b2 vss {6*cgfin + 2*cgnet}
Cpgb3 b3 vss {10*cgfin + 2*cgnet}
Cpgb4 b4 vss {22*cgfin + 2*cgnet}
Cpgb5 b5 vss {42*cgfin + 2*cgnet}
Cpgb6 b6 vss {86*cgfin + 2*cgnet}
Cpghr0 hr0 vss {1*cgfin + cgnet}
Cpghr1 hr1 vss {2*cgfin + cgnet}
Cpghr2 hr2 vss {4*cgfin + cgnet}
Cpghr3 hr3 vss {8*cgfin + cgnet}
Cpghr4 hr4 vss {16*cgfin + cgnet}
Cpghr5 hr5 vss {32*cgfin + cgnet}
Cpghr6 hr6 vss {64*cgfin + cgnet}
Cpda a vss {4*cdfin + 2*cdnet}
Cpdrefc refc vss {4*cdfin + 2*cdnet}
Cpdd1 d1 vss {4*cdfin + 2*cdnet}
Cpdd2 d2 vss {4*cdfin + 2*cdnet}
Cpdd3 d3 vss {2*cdfin + 2*cdnet}
Cpdd4 d4 vss {4*cdfin + 2*cdnet}
Cpdd5 d5 vss {2*cdfin + 2*cdnet}
Cpdd6 d6 vss {4*cdfin + 2*cdnet}
Cpdrefs refs vss {8*cdfin + 2*cdnet}
Cpdrclk rclk vss {8*cdfin + 2*cdnet}
Cpdkdummy kdummy vss {2*cdfin + 2*cdnet}
Cpdrbias rbias vss {2*cdfin + 2*cdnet}
Cpdrtail rtail vss {8*cdfin + cdnet}
Cpdrxp rxp vss {5*cdfin + 2*cdnet}
Cpdrxn rxn vss {5*cdfin + 2*cdnet}
Cpdrrn rrn vss {5*cdfin + 2*cdnet}
Cpdrsn rsn vss {5*cdfin + 2*cdnet}
Cpdrdummy rdummy vss {4*cdfin + 2*cdnet}
Cpdr1 r1 vss {12*cdfin + 2*cdnet}
Cpdrefi refi vss {48*cdfin + 2*cdnet}
Cpdhr0 hr0 vss {2*cdfin + 2*cdnet}
Cpdxr0 xr0 vss {2*cdfin + 2*cdnet}
Cpdrep0 refi vss {2*cdfin + 2*cdnet}
Cpdhr1 hr1 vss {2*cdfin + 2*cdnet}
Cpdxr1 xr1 vss {4*cdfin + 2*cdnet}
Cpdrep1 refi vss {4*cdfin + 2*cdnet}
Cpdhr2 hr2 vss {2*cdfin + 2*cdnet}
Cpdxr2 xr2 vss {8*cdfin + 2*cdnet}
Cpdrep2 refi vss {8*cdfin + 2*cdnet}
Cpdhr3 hr3 vss {2*cdfin + 2*cdnet}
Cpdxr3 xr3 vss {16*cdfin + 2*cdnet}
Cpdrep3 refi vss {16*cdfin + 2*cdnet}
Cpdhr4 hr4 vss {6*cdfin + 2*cdnet}
Cpdxr4 xr4 vss {32*cdfin + 2*cdnet}
Cpdrep4 refi vss {32*cdfin + 2*cdnet}
Cpdhr5 hr5 vss {10*cdfin + 2*cdnet}
Cpdxr5 xr5 vss {64*cdfin + 2*cdnet}
Cpdrep5 refi vss {64*cdfin + 2*cdnet}
Cpdhr6 hr6 vss {22*cdfin + 2*cdnet}
Cpdxr6 xr6 vss {128*cdfin + 2*cdnet}
Cpdrep6 refi vss {128*cdfin + 2*cdnet}
Cpmina in a {4*cgdfin}
Cpmarefc a refc {4*cgdfin}
Cpmad1 a d1 {4*cgdfin}
Cpmd1d2 d1 d2 {4*cgdfin}
Cpmd2d3 d2 d3 {2*cgdfin}
Cpmd3d4 d3 d4 {4*cgdfin}
Cpmd4d5 d4 d5 {2*cgdfin}
Cpmd5d6 d5 d6 {4*cgdfin}
Cpmd6refs d6 refs {8*cgdfin}
Cpmarclk a rclk {8*cgdfin}
Cpmrclkkdummy rclk kdummy {2*cgdfin}
Cpmrclkrtail rclk rtail {4*cgdfin}
Cpmrbiasrxn rbias rxn {2*cgdfin}
Cpmrrnrsn rrn rsn {4*cgdfin}
Cpmrsnrrn rsn rrn {4*cgdfin}
Cpmrclkrsn rclk rsn {cgdfin}
Cpmrclkrrn rclk rrn {cgdfin}
Cpmrclkrxp rclk rxp {cgdfin}
Cpmrclkrxn rclk rxn {cgdfin}
Cpmrrnrdummy rrn rdummy {4*cgdfin}
Cpmrsnr1 rsn r1 {12*cgdfin}
Cpmr1refi r1 refi {48*cgdfin}
Cpmb0hr0 b0 hr0 {2*cgdfin}
Cpmb0xr0 b0 xr0 {cgdfin}
Cpmb0refi b0 refi {cgdfin}
Cpmhr0xr0 hr0 xr0 {cgdfin}
Cpmhr0refi hr0 refi {cgdfin}
Cpmb1hr1 b1 hr1 {2*cgdfin}
Cpmb1xr1 b1 xr1 {2*cgdfin}
Cpmb1refi b1 refi {2*cgdfin}
Cpmhr1xr1 hr1 xr1 {2*cgdfin}
Cpmhr1refi hr1 refi {2*cgdfin}
Cpmb2hr2 b2 hr2 {2*cgdfin}
Cpmb2xr2 b2 xr2 {4*cgdfin}
Cpmb2refi b2 refi {4*cgdfin}
Cpmhr2xr2 hr2 xr2 {4*cgdfin}
Cpmhr2refi hr2 refi {4*cgdfin}
Cpmb3hr3 b3 hr3 {2*cgdfin}
Cpmb3xr3 b3 xr3 {8*cgdfin}
Cpmb3refi b3 refi {8*cgdfin}
Cpmhr3xr3 hr3 xr3 {8*cgdfin}
Cpmhr3refi hr3 refi {8*cgdfin}
Cpmb4hr4 b4 hr4 {6*cgdfin}
Cpmb4xr4 b4 xr4 {16*cgdfin}
Cpmb4refi b4 refi {16*cgdfin}
Cpmhr4xr4 hr4 xr4 {16*cgdfin}
Cpmhr4refi hr4 refi {16*cgdfin}
Cpmb5hr5 b5 hr5 {10*cgdfin}
Cpmb5xr5 b5 xr5 {32*cgdfin}
Cpmb5refi b5 refi {32*cgdfin}
Cpmhr5xr5 hr5 xr5 {32*cgdfin}
Cpmhr5refi hr5 refi {32*cgdfin}
Cpmb6hr6 b6 hr6 {22*cgdfin}
Cpmb6xr6 b6 xr6 {64*cgdfin}
Cpmb6refi b6 refi {64*cgdfin}
Cpmhr6xr6 hr6 xr6 {64*cgdfin}
Cpmhr6refi hr6 refi {64*cgdfin}
.ends ref_buffer
