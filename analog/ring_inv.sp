* kolmad ring stage
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt ring_inv in out vdd vss out_length=23.5 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* The fine step follows the drive alone. With the varactors' extracted charge,
* 66 fins put the largest step (ss, band 127) near 0.22 ps and the smallest
* (ff, band 0) near 0.07 ps. 2.9 mA at tt (43.3 uA/fin, tables/nmos_lvt_tt.csv).
Nn out in vss vss nmos_lvt l=20n nfin=62
* equal fins, pmos 10% weaker (38.9 uA/fin), so duty stays within 1%
Np out in vdd vdd pmos_lvt l=20n nfin=62

* node wire through its banks (doc/floorplan.md), and the local wire
Cwire out vss {out_length*0.16f*wirescale*cspread}
Cw out vss {0.15f*wirescale*cspread}

* device parasitics
Cpgin in vss {124*cgfin + 2*cgnet}
Cpdout out vss {124*cdfin + 2*cdnet}
Cpminout in out {124*cgdfin}
.ends ring_inv
