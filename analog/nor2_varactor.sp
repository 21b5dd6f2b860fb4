* kolmad NOR2 varactor
.subckt nor2_varactor a b y vdd vss
* kit NOR2xp33 sizes, and no wire on mid, which is diffusion shared inside the cell
* With b high, y is held low and a sees its gates alone. With b low, y swings
* against a and adds about 0.02 fF of Miller charge at tt.
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Npa mid a vdd vdd pmos_lvt l=20n nfin=2
Npb y b mid vdd pmos_lvt l=20n nfin=2
Cw y vss {0.15f*wirescale*cspread}
.ends nor2_varactor
