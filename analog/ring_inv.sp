* kolmad ring stage
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt ring_inv in out vdd vss out_length=23.5 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* 65 fins hold band 0 at ss above 4.0 GHz with doubled wires (4.05 GHz) and
* leave band 127 fine 63 at ff below 2.0 GHz with the 1.5 fF band step. The fine
* step follows the drive alone, 0.22 ps at most (ss, band 127).
* 2.8 mA at tt (43.3 uA/fin, tables/nmos_lvt_tt.csv).
Nn out in vss vss nmos_lvt l=20n nfin=65
* equal fins, pmos 10% weaker (38.9 uA/fin), so duty stays within 1%
Np out in vdd vdd pmos_lvt l=20n nfin=65

* node wire through its banks (doc/floorplan.md), and the local wire
Cwire out vss {out_length*0.16f*wirescale*cspread}
Cw out vss {0.15f*wirescale*cspread}

* device parasitics
Cpgin in vss {130*cgfin + 2*cgnet}
Cpdout out vss {130*cdfin + 2*cdnet}
Cpminout in out {130*cgdfin}
.ends ring_inv
