* kolmad ring tap
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt tap_inv in out vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* 2 fins each side: 0.2 fF on a 50 fF ring node, still a clean edge into a local buffer
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
Cw out vss {0.15f*wirescale*cspread}

* device parasitics
Cpgin in vss {4*cgfin + 2*cgnet}
Cpdout out vss {4*cdfin + 2*cdnet}
Cpminout in out {4*cgdfin}
.ends tap_inv
