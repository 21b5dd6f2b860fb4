* kolmad injection mux
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
.subckt inject_mux fb refi sel selb out vdd vss out_length=26.9 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f

* ring branch, on while sel is low
* Every device is twice the ring stage's 65 fins, so a series pair drives p0 like a ring stage.
Nfn na fb vss vss nmos_lvt l=20n nfin=130
Nfsn out selb na vss nmos_lvt l=20n nfin=130
Nfp pa fb vdd vdd pmos_lvt l=20n nfin=130
Nfsp out sel pa vdd pmos_lvt l=20n nfin=130

* reference branch, the same devices with the select swapped
Nrn nb refi vss vss nmos_lvt l=20n nfin=130
Nrsn out sel nb vss nmos_lvt l=20n nfin=130
Nrp pb refi vdd vdd pmos_lvt l=20n nfin=130
Nrsp out selb pb vdd pmos_lvt l=20n nfin=130

* p0's wire through its banks (doc/floorplan.md), and the local wires
Cwire out vss {out_length*0.16f*wirescale*cspread}
Cw out vss {0.15f*wirescale*cspread}
Cwna na vss {0.15f*wirescale*cspread}
Cwpa pa vss {0.15f*wirescale*cspread}
Cwnb nb vss {0.15f*wirescale*cspread}
Cwpb pb vss {0.15f*wirescale*cspread}

* device parasitics
Cpgsel sel vss {260*cgfin + 2*cgnet}
Cpgselb selb vss {260*cgfin + 2*cgnet}
Cpgfb fb vss {260*cgfin + 2*cgnet}
Cpgrefi refi vss {260*cgfin + 2*cgnet}
Cpdna na vss {260*cdfin + cdnet}
Cpdout out vss {520*cdfin + 2*cdnet}
Cpdpa pa vss {260*cdfin + cdnet}
Cpdnb nb vss {260*cdfin + cdnet}
Cpdpb pb vss {260*cdfin + cdnet}
Cpmfbna fb na {130*cgdfin}
Cpmselbout selb out {260*cgdfin}
Cpmfbpa fb pa {130*cgdfin}
Cpmselout sel out {260*cgdfin}
Cpmrefinb refi nb {130*cgdfin}
Cpmrefipb refi pb {130*cgdfin}
.ends inject_mux
