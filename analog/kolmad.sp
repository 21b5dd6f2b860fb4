* kolmad top
.subckt kolmad ref_in clk_out bb capt div refc
+ b0 b1 b2 b3 b4 b5 b6 f0 f1 f2 f3 f4 f5 n0 n1 n2 n3 n4 inj_en vdd vss

* reference branches
Xref ref_in refi refs refc b0 b1 b2 b3 b4 b5 b6 vdd vss ref_buffer

* ring with its banks
Xline refi sel selb p0 p1 p2 p3 p4 b0 b1 b2 b3 b4 b5 b6 f0 f1 f2 f3 f4 f5 vdd vss line

* counter on p3, two stages ahead of p0, with fb for the select release and p0 for its arming
Xcount p3 p4 p0 refi refs n0 n1 n2 n3 n4 inj_en sel selb div capt vdd vss counter

* detector on fb against the ring's own threshold
Xvth vth vdd vss vth_replica
Xdet refs p4 vth bb bbn vdd vss saff

* output from p3
* The buffer inverts three times, so clk_out rises with the injected p0 edge.
Xout p3 clk_out vdd vss out_buffer

* dummy taps
* p1 and p2 get the tap that the counter puts on p3 and p4, with the gate load the
* counter's clock tap drives (15 fins at 0.045 fF), so that the tap's Miller charge is
* about the same on every node. The counter's own tap on p0 has 3 and 2 fins.
Xtap1 p1 tap1 vdd vss tap_inv
Ctap1 tap1 vss {0.675f*cspread}
Xtap2 p2 tap2 vdd vss tap_inv
Ctap2 tap2 vss {0.675f*cspread}
.ends kolmad
