* kolmad programmable counter
* Device parasitics are lumped per fin and per net (n and p once each), fitted to the kit's
* extracted cell netlists (INVxp33 to INVx13, checked on NAND2, NAND3, NOR2, NOR3 and AOI22).
* The extraction is one set of values at every corner, so they carry no cspread or wirescale.
* Sizes follow tables/inverter_delay_*.csv and the ion column of tables/nmos_lvt_tt.csv
* and tables/pmos_lvt_tt.csv (43 uA and 39 uA a fin, about 0.06 fF of gate a fin).
* Plain logic gates are minimum (1 fin, or 2 fins in a series stack of two or three).

.subckt counter_inv a y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {2*cgfin + 2*cgnet}
Cpdy y vss {2*cdfin + 2*cdnet}
Cpmay a y {2*cgdfin}
.ends counter_inv

.subckt counter_nand2 a b y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nna y a m vss nmos_lvt l=20n nfin=2
Nnb m b vss vss nmos_lvt l=20n nfin=2
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {0.15f*wirescale*cspread}
Cwm m vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {3*cgfin + 2*cgnet}
Cpgb b vss {3*cgfin + 2*cgnet}
Cpdy y vss {4*cdfin + 2*cdnet}
Cpdm m vss {4*cdfin + cdnet}
Cpmay a y {3*cgdfin}
Cpmbm b m {2*cgdfin}
Cpmby b y {cgdfin}
.ends counter_nand2

.subckt counter_nand3 a b c y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nna y a m1 vss nmos_lvt l=20n nfin=2
Nnb m1 b m2 vss nmos_lvt l=20n nfin=2
Nnc m2 c vss vss nmos_lvt l=20n nfin=2
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Npc y c vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {0.15f*wirescale*cspread}
Cwm1 m1 vss {0.15f*wirescale*cspread}
Cwm2 m2 vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {3*cgfin + 2*cgnet}
Cpgb b vss {3*cgfin + 2*cgnet}
Cpgc c vss {3*cgfin + 2*cgnet}
Cpdy y vss {5*cdfin + 2*cdnet}
Cpdm1 m1 vss {4*cdfin + cdnet}
Cpdm2 m2 vss {4*cdfin + cdnet}
Cpmay a y {3*cgdfin}
Cpmbm1 b m1 {2*cgdfin}
Cpmcm2 c m2 {2*cgdfin}
Cpmby b y {cgdfin}
Cpmcy c y {cgdfin}
.ends counter_nand3

.subckt counter_nor2 a b y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Npa m a vdd vdd pmos_lvt l=20n nfin=2
Npb y b m vdd pmos_lvt l=20n nfin=2
Cw y vss {0.15f*wirescale*cspread}
Cwm m vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {3*cgfin + 2*cgnet}
Cpgb b vss {3*cgfin + 2*cgnet}
Cpdy y vss {4*cdfin + 2*cdnet}
Cpdm m vss {4*cdfin + cdnet}
Cpmay a y {cgdfin}
Cpmby b y {3*cgdfin}
Cpmam a m {2*cgdfin}
.ends counter_nor2

.subckt counter_nor3 a b c y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Nnc y c vss vss nmos_lvt l=20n nfin=1
Npa m1 a vdd vdd pmos_lvt l=20n nfin=2
Npb m2 b m1 vdd pmos_lvt l=20n nfin=2
Npc y c m2 vdd pmos_lvt l=20n nfin=2
Cw y vss {0.15f*wirescale*cspread}
Cwm1 m1 vss {0.15f*wirescale*cspread}
Cwm2 m2 vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {3*cgfin + 2*cgnet}
Cpgb b vss {3*cgfin + 2*cgnet}
Cpgc c vss {3*cgfin + 2*cgnet}
Cpdy y vss {5*cdfin + 2*cdnet}
Cpdm1 m1 vss {4*cdfin + cdnet}
Cpdm2 m2 vss {4*cdfin + cdnet}
Cpmay a y {cgdfin}
Cpmby b y {cgdfin}
Cpmcy c y {3*cgdfin}
Cpmam1 a m1 {2*cgdfin}
Cpmbm2 b m2 {2*cgdfin}
.ends counter_nor3

* y = not(a b + c d)
.subckt counter_aoi22 a b c d y vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Nna y a m1 vss nmos_lvt l=20n nfin=2
Nnb m1 b vss vss nmos_lvt l=20n nfin=2
Nnc y c m2 vss nmos_lvt l=20n nfin=2
Nnd m2 d vss vss nmos_lvt l=20n nfin=2
Npa m3 a vdd vdd pmos_lvt l=20n nfin=2
Npb m3 b vdd vdd pmos_lvt l=20n nfin=2
Npc y c m3 vdd pmos_lvt l=20n nfin=2
Npd y d m3 vdd pmos_lvt l=20n nfin=2
Cw y vss {0.15f*wirescale*cspread}
Cwm1 m1 vss {0.15f*wirescale*cspread}
Cwm2 m2 vss {0.15f*wirescale*cspread}
Cwm3 m3 vss {0.15f*wirescale*cspread}

* device parasitics
Cpga a vss {4*cgfin + 2*cgnet}
Cpgb b vss {4*cgfin + 2*cgnet}
Cpgc c vss {4*cgfin + 2*cgnet}
Cpgd d vss {4*cgfin + 2*cgnet}
Cpdy y vss {8*cdfin + 2*cdnet}
Cpdm1 m1 vss {4*cdfin + cdnet}
Cpdm2 m2 vss {4*cdfin + cdnet}
Cpdm3 m3 vss {8*cdfin + cdnet}
Cpmay a y {2*cgdfin}
Cpmbm1 b m1 {2*cgdfin}
Cpmcy c y {4*cgdfin}
Cpmdm2 d m2 {2*cgdfin}
Cpmam3 a m3 {2*cgdfin}
Cpmbm3 b m3 {2*cgdfin}
Cpmdy d y {2*cgdfin}
.ends counter_aoi22

* Static master-slave flop for the 250 MHz reference domain. We keep it static
* because inj_en must reach the ring domain without the output dip of a TSPC stage.
.subckt counter_sdff d clk q vdd vss cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
Xclockb clk clkb vdd vss counter_inv
Xclockd clkb clkd vdd vss counter_inv

* master, open while clk is low
Nmtn d clkb m vss nmos_lvt l=20n nfin=1
Nmtp d clkd m vdd pmos_lvt l=20n nfin=1
Xmaster m mb vdd vss counter_inv
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1
Nmkp2 m clkb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m clkd mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1
Cwm m vss {0.15f*wirescale*cspread}

* slave, open while clk is high
Nstn mb clkd s vss nmos_lvt l=20n nfin=1
Nstp mb clkb s vdd pmos_lvt l=20n nfin=1
Xslave s q vdd vss counter_inv
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1
Nskp2 s clkd sk1 vdd pmos_lvt l=20n nfin=1
Nskn2 s clkb sk2 vss nmos_lvt l=20n nfin=1
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1
Cws s vss {0.15f*wirescale*cspread}
Cwmk1 mk1 vss {0.15f*wirescale*cspread}
Cwmk2 mk2 vss {0.15f*wirescale*cspread}
Cwsk1 sk1 vss {0.15f*wirescale*cspread}
Cwsk2 sk2 vss {0.15f*wirescale*cspread}

* device parasitics
Cpgclkb clkb vss {4*cgfin + 2*cgnet}
Cpgclkd clkd vss {4*cgfin + 2*cgnet}
Cpgmb mb vss {2*cgfin + 2*cgnet}
Cpgq q vss {2*cgfin + 2*cgnet}
Cpdd d vss {2*cdfin + 2*cdnet}
Cpdm m vss {4*cdfin + 2*cdnet}
Cpdmb mb vss {2*cdfin + 2*cdnet}
Cpdmk1 mk1 vss {2*cdfin + cdnet}
Cpdmk2 mk2 vss {2*cdfin + cdnet}
Cpds s vss {4*cdfin + 2*cdnet}
Cpdsk1 sk1 vss {2*cdfin + cdnet}
Cpdsk2 sk2 vss {2*cdfin + cdnet}
Cpmclkbd clkb d {cgdfin}
Cpmclkdd clkd d {cgdfin}
Cpmmbmk1 mb mk1 {cgdfin}
Cpmclkbm clkb m {cgdfin}
Cpmclkdm clkd m {cgdfin}
Cpmmbmk2 mb mk2 {cgdfin}
Cpmclkdmb clkd mb {cgdfin}
Cpmclkbmb clkb mb {cgdfin}
Cpmqsk1 q sk1 {cgdfin}
Cpmclkds clkd s {cgdfin}
Cpmclkbs clkb s {cgdfin}
Cpmqsk2 q sk2 {cgdfin}
.ends counter_sdff

.subckt counter clk fb p0 refi refs n0 n1 n2 n3 n4 inj_en sel selb div capt vdd vss sel_length=6.1 cgfin=0.018f cgdfin=0.0115f cdfin=0.0075f cgnet=0.031f cdnet=0.027f
* ring taps
Xtapclk clk clkb vdd vss tap_inv
Xtapfb fb fbb vdd vss tap_inv
* p0's tap, 3 fins down and 2 up for the 18 fins of the arming gate
* It switches a little below mid-rail, so at ff at 2 GHz sel rises only once p0 is
* down to 9% of the supply; equal fins put sel at 10% there, and 3 to 1 cost the slow
* corner's selb half its lead before refi.
Np0n p0b p0 vss vss nmos_lvt l=20n nfin=3
Np0p p0b p0 vdd vdd pmos_lvt l=20n nfin=2
Cwp0b p0b vss {0.15f*wirescale*cspread}

* clock tree
* Fanout of about two a stage from the 2 fin tap (which also clocks the sel flop):
* 4, 8 and 16 fins. ck carries seven flops (7 clock fins each, about 3 fF with
* wire), 4 ps from 16 fins at tt.
Nckd1 ckd clkb vss vss nmos_lvt l=20n nfin=4
Nckd2 ckd clkb vdd vdd pmos_lvt l=20n nfin=4
Cwckd ckd vss {0.15f*wirescale*cspread}
Nckn1 ckn ckd vss vss nmos_lvt l=20n nfin=8
Nckn2 ckn ckd vdd vdd pmos_lvt l=20n nfin=8
Cwckn ckn vss {0.15f*wirescale*cspread}
Nck1 ck ckn vss vss nmos_lvt l=20n nfin=16
Nck2 ck ckn vdd vdd pmos_lvt l=20n nfin=16
Cwck ck vss {0.15f*wirescale*cspread}

* reference inputs
* two inverters on refi, for the release stack and the capture flag's clock behind them
Xrefi refi refib vdd vss counter_inv
Xrefi2 refi refib vdd vss counter_inv
Xrefs refs refsb vdd vss counter_inv
* 2 fins: the enable flop and wire
Nrck1 rck refsb vss vss nmos_lvt l=20n nfin=2
Nrck2 rck refsb vdd vdd pmos_lvt l=20n nfin=2
Cwrck rck vss {0.15f*wirescale*cspread}

* ratio inputs
Xn0 n0 n0b vdd vss counter_inv
Xn1 n1 n1b vdd vss counter_inv
Xn2 n2 n2b vdd vss counter_inv
Xn3 n3 n3b vdd vss counter_inv
Xn4 n4 n4b vdd vss counter_inv

* wrap value, n mod 16 (N = 16 loads 0)
Xload0 n0b load0 vdd vss counter_inv
Xload1 n1b load1 vdd vss counter_inv
Xload2 n2b load2 vdd vss counter_inv
Xload3 n3b load3 vdd vss counter_inv

* restart value R
* The restart loads R on the clk edge after the synchroniser's first 1, and sel first
* rises R - 0.5 ring periods after that edge, which is 0.1 ns plus R + 0.5 to R + 1.5
* periods after edge k. Each R keeps that at least 140 ps inside its window (2.2 ns after edge k,
* one ring period before edge k+1) for ring periods of 0.95 to 1.0 of 4 ns / N:
* 5 for N of 8 and 9, 6 for 10 and 11, 8 for 12 and 13, 10 for 14 to 16.
Xrst3 n2b n4b rst3 vdd vss counter_nand2
Xrst2 rst3 rst2 vdd vss counter_inv
Xrst1 n1b n4b rst1 vdd vss counter_nand2
Xrst0 rst1 rst3 rst0 vdd vss counter_nor2

* injection enable, sampled at refs then brought into the ring domain
* inj_en changes a few tens of ps after the reference edge, close to the flop's own
* clock delay, so two more inverters hold it back for hold margin.
Xinj inj_en injb vdd vss counter_inv
Xinjdelay1 injb injc vdd vss counter_inv
Xinjdelay2 injc injd vdd vss counter_inv
Xenable injd rck enb vdd vss counter_sdff
Xsync1 enb ck s1b s1 vdd vss tspc_dff
Xsync2 s1b ck s2b s2 vdd vss tspc_dff
Xrestart s1b s2 rs vdd vss counter_nor2

* state, counting down to 1
Xq0 dq0 ck q0 q0b vdd vss tspc_dff
Xq1 dq1 ck q1 q1b vdd vss tspc_dff
Xq2 dq2 ck q2 q2b vdd vss tspc_dff
Xq3 dq3 ck q3 q3b vdd vss tspc_dff

* terminal count
* The flop holds the complement, so t sits on its qb node, which never dips while
* it stays low. div and sel both come from t.
Xw q3 q2 w vdd vss counter_nor2
Xz q1b q0 rs z vdd vss counter_nor3
Xtnext w z tnb vdd vss counter_nand2
Xt tnb ck tb t vdd vss tspc_dff
Xwrap tb rs wrap vdd vss counter_nor2
Xcount t rs count vdd vss counter_nor2

* decrement
Xdec1 q1 q0b q1b q0 dec1 vdd vss counter_aoi22
Xor1 q1b q0b or1 vdd vss counter_nand2
Xnor1 q1 q0 nor1 vdd vss counter_nor2
Xdec2 q2 nor1 q2b or1 dec2 vdd vss counter_aoi22
Xor2 q2b q1b q0b or2 vdd vss counter_nand3
Xnor2 q2 q1 q0 nor2 vdd vss counter_nor3
Xdec3 q3 nor2 q3b or2 dec3 vdd vss counter_aoi22

* next state: restart value, wrap value or decrement
Xwrap0 wrap load0 wrap0 vdd vss counter_nand2
Xrst0n rs rst0 restart0 vdd vss counter_nand2
Xcount0 count q0b count0 vdd vss counter_nand2
Xnext0 wrap0 restart0 count0 dq0 vdd vss counter_nand3
Xwrap1 wrap load1 wrap1 vdd vss counter_nand2
Xrst1n rs rst1 restart1 vdd vss counter_nand2
Xcount1 count dec1 count1 vdd vss counter_nand2
Xnext1 wrap1 restart1 count1 dq1 vdd vss counter_nand3
Xwrap2 wrap load2 wrap2 vdd vss counter_nand2
Xrst2n rs rst2 restart2 vdd vss counter_nand2
Xcount2 count dec2 count2 vdd vss counter_nand2
Xnext2 wrap2 restart2 count2 dq2 vdd vss counter_nand3
Xwrap3 wrap load3 wrap3 vdd vss counter_nand2
Xrst3n rs rst3 restart3 vdd vss counter_nand2
Xcount3 count dec3 count3 vdd vss counter_nand2
Xnext3 wrap3 restart3 count3 dq3 vdd vss counter_nand3

* sel arm, at clk falling in the last state (complement stored, as for t)
* The flop is clocked straight from the tap, two stages ahead of ckn. clk is p3, whose
* fall comes 0.6 T ahead of fb's: the arm flop and the sel path take about 90 ps at tt
* with the parasitics, and clocked from p0 (0.4 T ahead) sel rose only 6 ps ahead of fb
* at 4 GHz, so the capture flag missed references in lock.
* armb on the NAND ends the arm at the next clk fall whatever t reads. That fall comes
* 0.3 T after p0's rise, so it releases the select even where fb's fall is a runt the
* done stack misses (a reference beyond the early capture limit), and the ring never
* waits a reference period for refi to release it.
Xarmd t s2 armb armd vdd vss counter_nand3
Xarm armd clkb armb arm vdd vss tspc_dff

* sel release once fb and refi are both low, done = arm (fbb refib + done + late), or when arm ends
* The release must reach the mux before fb rises again, 0.4 T after the injected edge.
* With a 2 fin stack and a 3 fin pull-up on selx it came 3 ps late at ss, which
* stretched the half cycle after each injection in the loop. The stack has 6 fins on
* arm and refib and 4 on fbb, which keeps the fb tap's load, selx's pull-up from
* doneb has 12, and refib comes from two inverters.
Nd1 doneb arm dm1 vss nmos_lvt l=20n nfin=6
Nd2 dm1 fbb dm2 vss nmos_lvt l=20n nfin=4
Nd3 dm2 refib vss vss nmos_lvt l=20n nfin=6
Nd4 dm1 done vss vss nmos_lvt l=20n nfin=2
Nd9 dm1 late vss vss nmos_lvt l=20n nfin=2
Nd5 doneb arm vdd vdd pmos_lvt l=20n nfin=1
Nd6 dm3 fbb vdd vdd pmos_lvt l=20n nfin=2
Nd7 dm3 refib vdd vdd pmos_lvt l=20n nfin=2
Nd8 dm4 done dm3 vdd pmos_lvt l=20n nfin=2
Nd10 doneb late dm4 vdd pmos_lvt l=20n nfin=2
Cwdm4 dm4 vss {0.15f*wirescale*cspread}
Cwdm1 dm1 vss {0.15f*wirescale*cspread}
Cwdm2 dm2 vss {0.15f*wirescale*cspread}
Cwdm3 dm3 vss {0.15f*wirescale*cspread}
Cwdoneb doneb vss {0.15f*wirescale*cspread}
Xdone doneb done vdd vss counter_inv
* release time-out, once sel is high and refi low
* A select that comes after refi has fallen raises p0 itself. At ff at the 2 GHz band
* the short low pulse it leaves on p0 can die before fb or the clk tap see it, so neither
* the done stack nor the arm's end would come until refi rose again. The NOR and two
* inverters into 2.5 fF put sel's fall about 107 ps after selb's at ff, 2.25 GHz: after fb's
* fall for a reference up to about a quarter period early, and early enough that the cycle
* holding the dead pulse stays within 1.5 ring periods. A tap on p0 did the same but
* slowed the ring, so the NOR takes selb and refi, whose loads are large.
Xlate0 selb refi late0 vdd vss counter_nor2
Xlate1 late0 late1 vdd vss counter_inv
Clate1 late1 vss {2.5f*cspread}
Xlate2 late1 late vdd vss counter_inv
Clate2 late vss {2.5f*cspread}

* select drivers, sel = arm and not done, never while inj_en is low, and only once p0 is low
* The inj_en term keeps a power-up arm state from stalling the ring when no
* reference edge comes to release it. At 2 GHz the arm comes while p0 is still
* falling, and a select that switched then left p0 undriven for a few ps and
* stretched the ring's last cycle (doc/failures.md), so the arming also waits for
* p0's tap. Once sel is high it holds that term itself, so the injected rise of p0
* cannot release it. selb is sel inverted, so sel leads selb on both edges and p0
* keeps a pull-down while the select arms and a pull-up while it releases. sel and
* selb each drive 260 fins of mux gate and their wire, about 18 fF. With 28 fins on
* sel and 32 on selb, selb fell only 13 ps before refi at ss at the detector's flip, and a
* reference 20 ps early was missed; 36 and 44 fins, with a 16-fin stack, gain 10 ps there.
Nselx1 selx arm sm vss nmos_lvt l=20n nfin=16
Nselx2 sm doneb sm2 vss nmos_lvt l=20n nfin=16
Nselx5 sm2 injc sm3 vss nmos_lvt l=20n nfin=16
Nselx7 sm3 p0b vss vss nmos_lvt l=20n nfin=16
Nselx8 sm3 sel vss vss nmos_lvt l=20n nfin=4
Nselx3 selx arm vdd vdd pmos_lvt l=20n nfin=3
Nselx4 selx doneb vdd vdd pmos_lvt l=20n nfin=12
Nselx6 selx injc vdd vdd pmos_lvt l=20n nfin=2
Nselx9 sp p0b vdd vdd pmos_lvt l=20n nfin=2
Nselx10 selx sel sp vdd pmos_lvt l=20n nfin=2
Cwsm sm vss {0.15f*wirescale*cspread}
Cwsm2 sm2 vss {0.15f*wirescale*cspread}
Cwsm3 sm3 vss {0.15f*wirescale*cspread}
Cwsp sp vss {0.15f*wirescale*cspread}
Cwselx selx vss {0.15f*wirescale*cspread}
Nsel1 sel selx vss vss nmos_lvt l=20n nfin=36
Nsel2 sel selx vdd vdd pmos_lvt l=20n nfin=36
Cwsel sel vss {0.15f*wirescale*cspread}
Nselb1 selb sel vss vss nmos_lvt l=20n nfin=44
Nselb2 selb sel vdd vdd pmos_lvt l=20n nfin=44
Cwselb selb vss {0.15f*wirescale*cspread}

* sel and selb run side by side to the mux (doc/floorplan.md)
Cwiresel sel vss {sel_length*0.176f*wirescale*cspread}
Cwireselb selb vss {sel_length*0.176f*wirescale*cspread}

* div to the logic
* 2 fins: a flop clock in the logic and its wire, about 8 ps into 1 fF at tt
Ndiv1 div tb vss vss nmos_lvt l=20n nfin=2
Ndiv2 div tb vdd vdd pmos_lvt l=20n nfin=2
Cwdiv div vss {0.15f*wirescale*cspread}

* capture flag
* The flop takes selb at the mux, turned active high, on refi's fall (refib from the
* release's inverters), so it reads high only when the select had switched before
* the reference edge reached the mux. selb goes through three inverters against
* refib and the flop's own clock inverter, which puts the sampling instant near
* refi's fall and early rather than late, so a late select reads as missed. The
* first two are 2 fin ones (the tap cell) to keep that lead short. The release waits for refib
* and takes three gates more to reach selb, so the flop holds with the whole data
* path to spare.
Xselflag1 selb selflag1 vdd vss tap_inv
Xselflag2 selflag1 selflag2 vdd vss tap_inv
Xselflag selflag2 selflag vdd vss counter_inv
Xcapture selflag refib capt vdd vss counter_sdff

* device parasitics
Cpgclkb clkb vss {8*cgfin + 2*cgnet}
Cpgckd ckd vss {16*cgfin + 2*cgnet}
Cpgckn ckn vss {32*cgfin + 2*cgnet}
Cpgrefsb refsb vss {4*cgfin + 2*cgnet}
Cpgarm arm vss {26*cgfin + 2*cgnet}
Cpgdoneb doneb vss {28*cgfin + 2*cgnet}
Cpgfbb fbb vss {6*cgfin + 2*cgnet}
Cpgrefib refib vss {8*cgfin + 2*cgnet}
Cpgdone done vss {4*cgfin + 2*cgnet}
Cpglate late vss {4*cgfin + 2*cgnet}
Cpddm4 dm4 vss {4*cdfin + cdnet}
Cpgselx selx vss {72*cgfin + 2*cgnet}
Cpginjc injc vss {18*cgfin + 2*cgnet}
Cpgtb tb vss {4*cgfin + 2*cgnet}
Cpdckd ckd vss {8*cdfin + 2*cdnet}
Cpdckn ckn vss {16*cdfin + 2*cdnet}
Cpdck ck vss {32*cdfin + 2*cdnet}
Cpdrck rck vss {4*cdfin + 2*cdnet}
Cpddoneb doneb vss {9*cdfin + 2*cdnet}
Cpddm1 dm1 vss {12*cdfin + cdnet}
Cpddm2 dm2 vss {10*cdfin + cdnet}
Cpddm3 dm3 vss {6*cdfin + cdnet}
Cpdselx selx vss {35*cdfin + 2*cdnet}
Cpdsm sm vss {32*cdfin + cdnet}
Cpdsm2 sm2 vss {32*cdfin + cdnet}
Cpdsm3 sm3 vss {36*cdfin + cdnet}
Cpdsp sp vss {4*cdfin + cdnet}
Cpgp0b p0b vss {18*cgfin + 2*cgnet}
Cpgp0 p0 vss {5*cgfin + 2*cgnet}
Cpdp0b p0b vss {5*cdfin + 2*cdnet}
Cpdsel sel vss {72*cdfin + 2*cdnet}
Cpgsel sel vss {94*cgfin + 2*cgnet}
Cpdselb selb vss {88*cdfin + 2*cdnet}
Cpddiv div vss {4*cdfin + 2*cdnet}
Cpmclkbckd clkb ckd {8*cgdfin}
Cpmckdckn ckd ckn {16*cgdfin}
Cpmcknck ckn ck {32*cgdfin}
Cpmrefsbrck refsb rck {4*cgdfin}
Cpmarmdoneb arm doneb {7*cgdfin}
Cpmfbbdm1 fbb dm1 {4*cgdfin}
Cpmrefibdm2 refib dm2 {6*cgdfin}
Cpmdonedm1 done dm1 {2*cgdfin}
Cpmfbbdm3 fbb dm3 {2*cgdfin}
Cpmrefibdm3 refib dm3 {2*cgdfin}
Cpmdonedoneb done doneb {2*cgdfin}
Cpmarmselx arm selx {19*cgdfin}
Cpmdonebsm doneb sm {16*cgdfin}
Cpminjcsm2 injc sm2 {16*cgdfin}
Cpmp0bsm3 p0b sm3 {16*cgdfin}
Cpmselsm3 sel sm3 {4*cgdfin}
Cpmp0bsp p0b sp {2*cgdfin}
Cpmselselx sel selx {2*cgdfin}
Cpmdonebselx doneb selx {12*cgdfin}
Cpminjcselx injc selx {2*cgdfin}
Cpmselxsel selx sel {72*cgdfin}
Cpmp0p0b p0 p0b {5*cgdfin}
Cpmselselb sel selb {88*cgdfin}
Cpmtbdiv tb div {4*cgdfin}
.ends counter
