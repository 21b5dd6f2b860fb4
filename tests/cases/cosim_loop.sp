* kolmad loop logic in d_cosim against a scripted detector
* header.sp holds the corner and logic.sp the d_cosim lines, both written
* into the run folder beside this deck.
.include header.sp
.include logic.sp

* refc: 250 MHz, first rising edge at 1 ns, behind the 500 ohm source
Vref ref_source 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_source refc 500
Cref refc 0 {0.15f*wirescale*cspread}

* Detector decisions for refc edges 1 to 27, each placed 30 ps after its edge
* (0 is fast, 1 is slow): 001 0000000 111 000 111 000 111 0
* Edges 1 and 2 come before the release and must be ignored. The slow decision
* of edge 3 must move the code at edge 4, and from edge 11 on the pattern is
* what a loop with a boundary between codes 22 and 23 would give.
Vbb bb_source 0 PWL(0 0 9.04n 0 9.06n {vdd} 13.04n {vdd} 13.06n 0 41.04n 0 41.06n {vdd}
+ 53.04n {vdd} 53.06n 0 65.04n 0 65.06n {vdd} 77.04n {vdd} 77.06n 0 89.04n 0 89.06n {vdd}
+ 101.04n {vdd} 101.06n 0)
Rbb bb_source bb 500
Cbb bb 0 {0.15f*wirescale*cspread}

Vcapt capt_source 0 {vdd}
Rcapt capt_source capt 500
Ccapt capt 0 {0.15f*wirescale*cspread}
Vdiv div 0 0

.control
tran 10p 111n
wrdata cosim.txt v(refc) v(bb) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5)
+ v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6)
+ v(ndiv0) v(ndiv1) v(ndiv2) v(ndiv3) v(ndiv4) v(inj_en) v(gear) v(lock)
wrdata end.txt v(refc)
.endc
.end
