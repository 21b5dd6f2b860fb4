* kolmad output buffer
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt out_buffer in out vdd vss out_length=2.0 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Xtap in a vdd vss tap_inv

* taper
* 8 fins a side are fanout 4 from the tap, and 28 and 32 fins fanout 4 again into 20 fF
* (16 ps edges at tt, 26 ps at ss). The last stage's extra p fins make up for the weaker
* pmos, so the buffer moves the duty cycle by less than 0.2% at every corner.
Nbn b a vss vss nmos_lvt l=20n nfin=8
Nbp b a vdd vdd pmos_lvt l=20n nfin=8
Non out b vss vss nmos_lvt l=20n nfin=28
Nop out b vdd vdd pmos_lvt l=20n nfin=32

Cwb b vss {0.15f*wirescale*cspread}
Cwout out vss {0.15f*wirescale*cspread}
* clk_out's wire to the edge of the IP (doc/floorplan.md)
Cwireout out vss {out_length*0.147f*wirescale*cspread}

* device parasitics
Cpga a vss {16*cgfin + 2*cgnet}
Cpgb b vss {60*cgfin + 2*cgnet}
Cpdb b vss {16*cdfin + 2*cdnet}
Cpdout out vss {60*cdfin + 2*cdnet}
Cpmab a b {16*cgdfin}
Cpmbout b out {60*cgdfin}
.ends out_buffer
