* kolmad NOR2 varactor
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt nor2_varactor a b y vdd vss units=1 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* kit NOR2xp33 sizes, and no wire on mid, which is diffusion shared inside the cell
* With b high, y is held low and a sees its gates alone. With b low, y swings
* against a and adds about 0.065 fF at tt, device parasitics included.
* units: unit cells in parallel. The layout repeats the unit cell; in the schematic
* m= on each device stands for the repeats and y is one net with each repeat's wire,
* which is exact while every repeat of a bit sees the same code and no mismatch.
Nna y a vss vss nmos_lvt l=20n nfin=1 m={units}
Nnb y b vss vss nmos_lvt l=20n nfin=1 m={units}
Npa mid a vdd vdd pmos_lvt l=20n nfin=2 m={units}
Npb y b mid vdd pmos_lvt l=20n nfin=2 m={units}
Cw y vss {units*0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {units*(3*cgfin + 2*cgnet)}
Cpgb b vss {units*(3*cgfin + 2*cgnet)}
Cpdy y vss {units*(4*cdfin + 2*cdnet)}
Cpdmid mid vss {units*(4*cdfin + cdnet)}
Cpmay a y {units*cgdfin}
Cpmby b y {units*3*cgdfin}
Cpmamid a mid {units*2*cgdfin}
.ends nor2_varactor
