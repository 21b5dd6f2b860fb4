* kolmad line
.subckt line refi sel selb p0 p1 p2 p3 p4 b0 b1 b2 b3 b4 b5 b6 f0 f1 f2 f3 f4 f5 vdd vss

* mux and stages, each with its node's wire length from doc/floorplan.md;
* p3 runs on to the counter's clock tap in the left column (10 um more)
Xmux p4 refi sel selb p0 vdd vss inject_mux out_length=26.9
Xs1 p0 p1 vdd vss ring_inv out_length=23.5
Xs2 p1 p2 vdd vss ring_inv out_length=17.5
Xs3 p2 p3 vdd vss ring_inv out_length=33.5
Xs4 p3 p4 vdd vss ring_inv out_length=23.2

* code drivers at the head of the channel, one set for the five banks of each kind
Xbdrv b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_driver
Xfdrv f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 vdd vss fine_driver

* banks on every node
* The fixed load of the schematic is gone: the banks' off-state load, the
* parasitics and the node wires already hold band 0 at ss near 4.3 GHz.
Xband0 p0 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_bank
Xfine0 p0 c0 c1 c2 c3 c4 c5 vdd vss fine_bank
Xband1 p1 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_bank
Xfine1 p1 c0 c1 c2 c3 c4 c5 vdd vss fine_bank
Xband2 p2 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_bank
Xfine2 p2 c0 c1 c2 c3 c4 c5 vdd vss fine_bank
Xband3 p3 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_bank
Xfine3 p3 c0 c1 c2 c3 c4 c5 vdd vss fine_bank
Xband4 p4 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd vss band_bank
Xfine4 p4 c0 c1 c2 c3 c4 c5 vdd vss fine_bank
.ends line
