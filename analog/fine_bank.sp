* kolmad fine bank
.subckt fine_bank node f0 f1 f2 f3 f4 f5 vdd vss

* bit 0
* A high code bit drives b low, which adds the varactor's Miller charge, so code 0
* is the fastest. Each driver has one fin per varactor to hold b still.
Nc0n c0 f0 vss vss nmos_lvt l=20n nfin=1
Nc0p c0 f0 vdd vdd pmos_lvt l=20n nfin=1
Cwc0 c0 vss {0.15f*wirescale*cspread}
Xv0_0 node c0 y0_0 vdd vss nor2_varactor

* bit 1
Nc1n c1 f1 vss vss nmos_lvt l=20n nfin=2
Nc1p c1 f1 vdd vdd pmos_lvt l=20n nfin=2
Cwc1 c1 vss {0.15f*wirescale*cspread}
Xv1_0 node c1 y1_0 vdd vss nor2_varactor
Xv1_1 node c1 y1_1 vdd vss nor2_varactor

* bit 2
Nc2n c2 f2 vss vss nmos_lvt l=20n nfin=4
Nc2p c2 f2 vdd vdd pmos_lvt l=20n nfin=4
Cwc2 c2 vss {0.15f*wirescale*cspread}
Xv2_0 node c2 y2_0 vdd vss nor2_varactor
Xv2_1 node c2 y2_1 vdd vss nor2_varactor
Xv2_2 node c2 y2_2 vdd vss nor2_varactor
Xv2_3 node c2 y2_3 vdd vss nor2_varactor

* bit 3
Nc3n c3 f3 vss vss nmos_lvt l=20n nfin=8
Nc3p c3 f3 vdd vdd pmos_lvt l=20n nfin=8
Cwc3 c3 vss {0.15f*wirescale*cspread}
Xv3_0 node c3 y3_0 vdd vss nor2_varactor
Xv3_1 node c3 y3_1 vdd vss nor2_varactor
Xv3_2 node c3 y3_2 vdd vss nor2_varactor
Xv3_3 node c3 y3_3 vdd vss nor2_varactor
Xv3_4 node c3 y3_4 vdd vss nor2_varactor
Xv3_5 node c3 y3_5 vdd vss nor2_varactor
Xv3_6 node c3 y3_6 vdd vss nor2_varactor
Xv3_7 node c3 y3_7 vdd vss nor2_varactor

* bit 4
Nc4n c4 f4 vss vss nmos_lvt l=20n nfin=16
Nc4p c4 f4 vdd vdd pmos_lvt l=20n nfin=16
Cwc4 c4 vss {0.15f*wirescale*cspread}
Xv4_0 node c4 y4_0 vdd vss nor2_varactor
Xv4_1 node c4 y4_1 vdd vss nor2_varactor
Xv4_2 node c4 y4_2 vdd vss nor2_varactor
Xv4_3 node c4 y4_3 vdd vss nor2_varactor
Xv4_4 node c4 y4_4 vdd vss nor2_varactor
Xv4_5 node c4 y4_5 vdd vss nor2_varactor
Xv4_6 node c4 y4_6 vdd vss nor2_varactor
Xv4_7 node c4 y4_7 vdd vss nor2_varactor
Xv4_8 node c4 y4_8 vdd vss nor2_varactor
Xv4_9 node c4 y4_9 vdd vss nor2_varactor
Xv4_10 node c4 y4_10 vdd vss nor2_varactor
Xv4_11 node c4 y4_11 vdd vss nor2_varactor
Xv4_12 node c4 y4_12 vdd vss nor2_varactor
Xv4_13 node c4 y4_13 vdd vss nor2_varactor
Xv4_14 node c4 y4_14 vdd vss nor2_varactor
Xv4_15 node c4 y4_15 vdd vss nor2_varactor

* bit 5
Nc5n c5 f5 vss vss nmos_lvt l=20n nfin=32
Nc5p c5 f5 vdd vdd pmos_lvt l=20n nfin=32
Cwc5 c5 vss {0.15f*wirescale*cspread}
Xv5_0 node c5 y5_0 vdd vss nor2_varactor
Xv5_1 node c5 y5_1 vdd vss nor2_varactor
Xv5_2 node c5 y5_2 vdd vss nor2_varactor
Xv5_3 node c5 y5_3 vdd vss nor2_varactor
Xv5_4 node c5 y5_4 vdd vss nor2_varactor
Xv5_5 node c5 y5_5 vdd vss nor2_varactor
Xv5_6 node c5 y5_6 vdd vss nor2_varactor
Xv5_7 node c5 y5_7 vdd vss nor2_varactor
Xv5_8 node c5 y5_8 vdd vss nor2_varactor
Xv5_9 node c5 y5_9 vdd vss nor2_varactor
Xv5_10 node c5 y5_10 vdd vss nor2_varactor
Xv5_11 node c5 y5_11 vdd vss nor2_varactor
Xv5_12 node c5 y5_12 vdd vss nor2_varactor
Xv5_13 node c5 y5_13 vdd vss nor2_varactor
Xv5_14 node c5 y5_14 vdd vss nor2_varactor
Xv5_15 node c5 y5_15 vdd vss nor2_varactor
Xv5_16 node c5 y5_16 vdd vss nor2_varactor
Xv5_17 node c5 y5_17 vdd vss nor2_varactor
Xv5_18 node c5 y5_18 vdd vss nor2_varactor
Xv5_19 node c5 y5_19 vdd vss nor2_varactor
Xv5_20 node c5 y5_20 vdd vss nor2_varactor
Xv5_21 node c5 y5_21 vdd vss nor2_varactor
Xv5_22 node c5 y5_22 vdd vss nor2_varactor
Xv5_23 node c5 y5_23 vdd vss nor2_varactor
Xv5_24 node c5 y5_24 vdd vss nor2_varactor
Xv5_25 node c5 y5_25 vdd vss nor2_varactor
Xv5_26 node c5 y5_26 vdd vss nor2_varactor
Xv5_27 node c5 y5_27 vdd vss nor2_varactor
Xv5_28 node c5 y5_28 vdd vss nor2_varactor
Xv5_29 node c5 y5_29 vdd vss nor2_varactor
Xv5_30 node c5 y5_30 vdd vss nor2_varactor
Xv5_31 node c5 y5_31 vdd vss nor2_varactor

.ends fine_bank
