kolmad skew bench: the injected edge against the natural one, at the detector's balance
* benches/skew.py writes corner.inc (models, temperature, corner parameters),
* cells.inc (the leaf blocks), select.inc and stimulus.inc (codes, ratio, drive, inj_en, analysis)
* into the run folder, and measures what this deck writes.
.include corner.inc
.include cells.inc

Vdd vdd 0 {vdd}

* a logic input, as the load of div and capt
.subckt logic_input in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
Cw out vss {0.15f*wirescale*cspread}
.ends logic_input

* reference behind 500 ohm with 20 ps edges, the reference buffer and the load of
* refc (the counter or its stand-in loads refi and refs)
Rref refsrc ref_in 500
Xref ref_in refi refs refc b0 b1 b2 b3 b4 b5 b6 vdd 0 ref_buffer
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

* taps: the output buffer on p3 and the dummy on p1 (the counter taps p3, fb and p0)
Xout p3 clk_out vdd 0 out_buffer
Cout clk_out 0 {20f*cspread}
Xtap1 p1 tap1 vdd 0 tap_inv
Ctap1 tap1 0 {0.675f*cspread}

* detector on fb against the ring's threshold, and its output's logic input
Xvth vth vdd 0 vth_replica
Xdet refs p4 vth bb bbn vdd 0 saff
Cbb bb 0 {0.18f*cspread}

* the select: the counter itself, or the stand-in of the offset bench's seeds (select.inc)
.include select.inc

.options method=trap rshunt=1e9 klu
.include stimulus.inc
.control
run
wrdata skew.txt v(refs) v(refi) v(p4) v(p0) v(bb) v(sel) v(selb)
wrdata end.txt v(p0)
rusage all
.endc
.end
