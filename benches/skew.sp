kolmad skew bench: the injected edge against the natural one, at the detector's balance
* benches/skew.py writes corner.inc (models, temperature, corner parameters),
* cells.inc (the leaf blocks) and stimulus.inc (codes, drive, sel, analysis)
* into the run folder, and measures what this deck writes.
.include corner.inc
.include cells.inc

Vdd vdd 0 {vdd}

* reference behind 500 ohm with 20 ps edges, the reference buffer and the loads
* of its three branches (counter inputs on refi and refs, a logic input on refc)
Rref refsrc ref_in 500
Xref ref_in refi refs refc b0 b1 b2 b3 b4 b5 b6 vdd 0 ref_buffer
Xcrefi refi crefi vdd 0 counter_inv
Xcrefi2 refi crefi vdd 0 counter_inv
Xcrefs refs crefs vdd 0 counter_inv
Crefc refc 0 {0.18f*cspread}

* ring stages 3 and 4 behind a drive with the ring's timing, the mux and stage 1
Rdrive drivesrc p2 500
Xs3 p2 p3 vdd 0 ring_inv out_length=33.5
Xs4 p3 p4 vdd 0 ring_inv out_length=23.2
Xmux p4 refi sel selb p0 vdd 0 inject_mux out_length=26.9
Xs1 p0 p1 vdd 0 ring_inv out_length=23.5
Xs2 p1 p2load vdd 0 ring_inv out_length=17.5
Cp2load p2load 0 {20f*cspread}

* node loads: the banks at the band code on p3, fb, p0 and p1 (loads.inc). The
* load behind stage 2 only shapes the edge of p1.
.include loads.inc

* taps: the counter's on p3 and fb with the gates behind them, the output
* buffer on p3 and the dummies on p0 and p1
Xtapclk p3 clkb vdd 0 tap_inv
Cclkb clkb 0 {0.675f*cspread}
Xtapfb p4 fbb vdd 0 tap_inv
Cfbb fbb 0 {0.27f*cspread}
Xout p3 clk_out vdd 0 out_buffer
Cout clk_out 0 {20f*cspread}
Xtap0 p0 tap0 vdd 0 tap_inv
Ctap0 tap0 0 {0.675f*cspread}
Xtap1 p1 tap1 vdd 0 tap_inv
Ctap1 tap1 0 {0.675f*cspread}

* detector on fb against the ring's threshold, and its output's logic input
Xvth vth vdd 0 vth_replica
Xdet refs p4 vth bb bbn vdd 0 saff
Cbb bb 0 {0.18f*cspread}

* sel and selb from the counter's drivers and their wires to the mux
Rsel selsrc selx 500
Nsel1 sel selx 0 0 nmos_lvt l=20n nfin=12
Nsel2 sel selx vdd vdd pmos_lvt l=20n nfin=12
Cwsel sel 0 {0.15f*wirescale*cspread}
Cwiresel sel 0 {6.1*0.176f*wirescale*cspread}
Nselm1 selm selx 0 0 nmos_lvt l=20n nfin=8
Nselm2 selm selx vdd vdd pmos_lvt l=20n nfin=8
Cwselm selm 0 {0.15f*wirescale*cspread}
Nselb1 selb selm 0 0 nmos_lvt l=20n nfin=32
Nselb2 selb selm vdd vdd pmos_lvt l=20n nfin=32
Cwselb selb 0 {0.15f*wirescale*cspread}
Cwireselb selb 0 {6.1*0.176f*wirescale*cspread}

.options method=trap rshunt=1e9 klu
.include stimulus.inc
.control
run
wrdata skew.txt v(refs) v(refi) v(p4) v(p0) v(bb) v(sel)
wrdata end.txt v(p0)
rusage all
.endc
.end
