# kolmad floorplan

The analog top of `analog/kolmad.sp` is laid out as five slices of the line side by side, one for each ring node, with a column for the counter, the reference buffer and the detector at its left and the logic below it. Nothing analog is drawn on ASAP7, so this floorplan is our estimate of what layout will add to the schematic, and the wires it gives are meant to go into the blocks that drive them. No layout was drawn and nothing was extracted or simulated for it. Every figure is worked out by hand from the kit's rules and the flow's RC settings, and each source is named where it is first used.

## Sizes

The areas were first worked out for a line re-sized to 56-fin stages, 112-fin mux devices, a band bank of about 267 fF with a 2.1 fF LSB, a 15 fF fixed load and a 16-fin refi driver. The line as built (`analog/` at the commit that adds this floorplan) has 62-fin stages, 124-fin mux devices, a band bank of 309 fF with a 2.62 fF LSB and switches of about one fin a fF, no fixed load, and a 24-fin refi driver. The band banks therefore take about 16% more area than the table below gives, and the line's slices grow by the same share in height. The wire lengths below were not redone for that, and stay within the few percent that the floorplan's own allowances carry.

The band bank has since moved behind transmission gates, with one plate of every capacitor on VSS, a 1.5 fF step and 3 gate fins a step on each side. A bank now holds 221 fF, which takes 45.1 µm² at 4.9 fF/µm², against 54.4 µm² in the table and 62.9 µm² for the 309 fF bank. Its devices (1,054 fins in 243 gate pitches, 4.6 µm² with the allowance) still fit under the capacitors. The stages grew to 65 fins and the mux devices to 130, which adds about one gate pitch to each stage and 8 to the mux. The band replica in `ref_buffer` switches its capacitors the same way and carries a fixed 11 fF on refi, 47.6 fF in all, or 9.7 µm², against 72.5 fF (14.8 µm²) for the bottom-plate replica it replaces. The slices and the left column were not redrawn for these figures.

## Packing and capacitor density

Devices are packed the way the kit packs its cells. A row is 7.5 M2 tracks of 36 nm, or 270 nm, which is the site height in the kit's standard-cell library, and it holds one n and one p finger of up to 3 fins at every 54 nm gate pitch. The kit's extracted cell netlists show this, for example INVx13 as 13 fingers of 3 fins a side. A device of n fins therefore takes ceil(n/3) fingers. Devices joined by a drain or source net share diffusion and form one cell, and a cell takes the larger of its n and p finger counts plus two gate pitches for its diffusion breaks. This rule gives the widths of the kit's INVx1 (3 pitches), INVx4 (6), INVx13 (15) and NOR2xp33 (4) in its library LEF. One gate pitch of one row is 0.01458 µm². On top of that we allow 30% for well taps, dummy gates at the ends of long finger arrays and local routing. The 30% is an allowance, not something derived.

The ideal capacitors become metal-finger capacitors on M3, M4 and M5, with every finger at minimum width and spacing and the two plates alternating finger by finger. M1 and M2 stay with the devices underneath, and M6 and M7 carry the long nets and the supply. The pitches below are those of the ASAP7 platform's technology LEF in the OpenROAD flow scripts, and they agree with the ASAP7 design rule manual (sections 3.12 and 3.14). The coupling of a finger to one neighbour at minimum spacing is taken from the platform's OpenRCX extraction rules, in the context with the layers below and above present. The rules give it in pF/µm (8.13e-5 for M3).

| Layer | Pitch (nm) | Coupling to one neighbour (fF/µm) | Context in the extraction rules | Density (fF/µm²) |
|---|---|---|---|---|
| M3 | 36 | 0.0813 | over M2, under M4 | 2.26 |
| M4 | 48 | 0.0929 | over M3, under M5 | 1.94 |
| M5 | 48 | 0.0953 | over M4, under M6 | 1.99 |

As a check, a minimum-pitch M3 line between M2 and M4 carries 0.20 fF/µm in all by these rules (two neighbours and 0.039 fF/µm to the planes), which is more than the 0.154 fF/µm that the RC settings give for routed M3, as it should be for a line with neighbours at minimum spacing on both sides. The three layers add up to 6.18 fF/µm². We take 80% of that, 4.9 fF/µm², to allow for the combs' bus bars, the finger ends and the vias between layers, which weigh most on the smallest bits. Only lateral coupling is counted, so whatever the crossing fingers of adjacent layers add is margin.

## Blocks

Device areas include the 30% allowance. A capacitor is placed over the devices of its block wherever its area allows, so a block's footprint is the larger of the two. The counter keeps M3 to M5 for its routing and carries no capacitor.

| Block | Instances | Fins | Gate pitches | Devices (µm²) | Capacitors | Capacitor area (µm²) | Footprint each (µm²) | Placement |
|---|---|---|---|---|---|---|---|---|
| `inject_mux` | 1 | 912 | 159 | 3.0 | | | 3.0 | stage band of slice p0 |
| `ring_inv` | 4 | 112 | 21 | 0.40 | | | 0.40 | stage bands of slices p1 to p4 |
| `band_bank` | 5 | 342 | 153 | 2.9 | 267 fF | 54.4 | 54.4 | MSB above the stage band, bits 0 to 5 below it |
| `fine_bank` with Cfix | 5 | 504 | 288 | 5.5 | 15 fF (Cfix) | 3.1 | 5.5 | bottom of every slice, Cfix over it |
| `nor2_varactor` | 63 a fine bank | 6 | 4 | 0.076 | | | 0.076 | in every fine bank |
| `counter` | 1 | 597 | 404 | 7.7 | | | 7.7 | top of the left column |
| `tspc_dff` | 7 in the counter | 18 | 15 | 0.28 | | | 0.28 | in the counter |
| `saff` and `vth_replica` | 1 | 54 | 29 | 0.55 | 20 fF | 4.1 | 4.1 | bottom of the left column |
| `ref_buffer` | 1 | 224 | 111 | 2.1 | 15.2 fF (band replica) | 3.1 | 3.1 | left column, just below the stage band |
| `out_buffer` | 1 | 80 | 21 | 0.40 | | | 0.40 | one row above slice p3 |
| `tap_inv` dummy taps | 2 | 4 | 3 | 0.06 | 0.675 fF | 0.14 | 0.14 | stage bands of slices p1 and p2 |

The five band banks hold 272 of the 319 µm² that the blocks need. Laid out as below, the analog top is 31.4 µm by 12.4 µm (389 µm²) inside its supply ring and 34.0 µm by 15.0 µm (510 µm²) with it. The logic is placed below it by the flow and its area is not counted here.

## Placement

The line is five slices of 6.0 µm by 11.2 µm side by side, one slice for each ring node. From the bottom, a slice holds the fine bank with Cfix over it (4 rows), band bits 0 to 5 (132 fF, 27.0 µm²), a stage band of 4 rows with the node's driver, and the MSB (134 fF, 27.4 µm²). Each bit's transmission gate sits under its own capacitor. One set of code drivers serves the five banks of each kind (`band_driver`, `fine_driver`). It sits under the band capacitors of slice p0, at the head of the code channel, where 54 µm² of capacitor covers its 2,090 fins (about 27 µm² with the allowance), and its lines gk, hk and ck run along the channel and drop into every slice. These are the fins that the banks' own driver sets had, so the block totals below stand. Splitting the band bank at its MSB puts about half of the node's load on each side of the driver, so every node is fed from its middle.

The slices are placed in the order p0, p4, p1, p3, p2 from the left. No node then passes more than one other slice on its way to the next stage, and p0 and p4, which the counter and the detector tap, end up next to those blocks. This order was chosen while the counter's clock tap was on p0. The counter is now clocked from p3 (`doc/failures.md`), so p3's M6 hop runs on past the stage it feeds to the counter's clock tap in the left column, 10 µm more than before, which is in the table below and in `analog/line.sp`. Putting p3's slice next to the column instead would move p0's, and with it the mux, away from the reference buffer and lengthen refi, which DR-28 asks to keep short, so the order stays. The dummy tap on p0 sits where the counter's clock tap was, so p0 keeps its wire. A column 1.4 µm wide at the left of the line holds the counter at the top, the reference buffer just below the level of the stage band and the detector with its threshold reference below that. The output buffer sits in one row above the slice of p3, at the IP's top edge. The code lines come up from the logic into a channel under the line.

```
  y (um)
 11.5  +----------+--------+--------+--------+-out_buffer-+--------+
       |          |  MSB   |  MSB   |  MSB   |    MSB     |  MSB   |
       | counter  |        |        |        |            |        |
  6.6  |          +--------+--------+--------+------------+--------+
  5.7  +----------+  mux   |   s4   |   s1   |     s3     |   s2   |   stage band
       | ref_buf  +--------+--------+--------+------------+--------+
  3.5  +----------+        |        |        |            |        |
       | saff,    | bits   | bits   | bits   |   bits     | bits   |
       | vth and  | 0 to 5 | 0 to 5 | 0 to 5 |   0 to 5   | 0 to 5 |
  1.1  | 20 fF    +--------+--------+--------+------------+--------+
       |          |  fine bank and Cfix (every slice)              |
  0.0  +----------+--------+--------+--------+------------+--------+
       |               code channel, 20 lines on M6                |
 -0.9  +-----------------------------------------------------------+
     -1.4         0        6       12       18           24       30   x (um)
  node:              p0       p4       p1        p3          p2
```

## Long nets

Wire capacitance and resistance per µm are the ASAP7 platform's RC settings in the OpenROAD flow scripts (its set_layer_rc values). They are in kΩ/µm and fF/µm. OpenROAD takes them in the units of the first Liberty file it reads (the Gate Resizer documentation, section Set Wire RC), and the platform's Liberty files use 1 kΩ and 1 fF. The settings come from a correlation against routed designs, so they hold for a single minimum-width wire at normal routing density.

| Layer | Direction | C (fF/µm) | R (Ω/µm) |
|---|---|---|---|
| M2 | horizontal | 0.185 | 46.2 |
| M3 | vertical | 0.154 | 36.3 |
| M4 | horizontal | 0.189 | 20.3 |
| M5 | vertical | 0.172 | 19.3 |
| M6 | horizontal | 0.176 | 11.9 |
| M7 | vertical | 0.147 | 12.5 |

The same settings give 17.2 Ω for a single V1, V2 or V3 cut, 11.8 Ω for V4 and V5 and 8.2 Ω for V6 and V7.

Driver resistances come from the project's inverter delay table at tt (`tables/inverter_delay_tt.csv`). Between 20 and 50 fF the one-fin delay grows by 9.25 ps per fF (the mean of rise and fall), which is 13.4 kΩ at 0.69 RC, or 13.4 kΩ divided by the fins. The 10% to 90% edge in the same table is about 1.5 RC. For each net we compare the wire's Elmore delay with a tenth of the edge the net is sized for at tt (ring nodes about 25 ps, refi 15 ps, refs 6 ps, sel 12 ps, clk_out 16 ps). Below that tenth the wire can go into the schematic as a lumped capacitor, and above it the net needs series resistance. Gate loads are taken at 0.06 fF a fin, as in the counter's sizing notes.

| Net | Driving block | Length parameter | Length (µm) | Layers (µm) | C (fF/µm) | C (fF) | R (Ω/µm) | R (Ω) | Driver (Ω) | Wire RC (ps) | Edge/10 (ps) | Series R |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p0 | `inject_mux` | `out_length` | 26.9 | M7 11.2, M6 15.7 | 0.164 | 4.4 | 12.1 | 327 | 240 | 1.3 | 2.5 | no |
| p1 | `ring_inv` (Xs1) | `out_length` | 23.5 | M7 11.2, M6 12.3 | 0.162 | 3.8 | 12.2 | 286 | 240 | 1.3 | 2.5 | no |
| p2 | `ring_inv` (Xs2) | `out_length` | 17.5 | M7 11.2, M6 6.3 | 0.158 | 2.8 | 12.3 | 215 | 240 | 1.3 | 2.5 | no |
| p3 | `ring_inv` (Xs3) | `out_length` | 33.5 | M7 11.5, M6 22.0 | 0.166 | 5.6 | 12.1 | 406 | 240 | 1.8 | 2.5 | no |
| p4 | `ring_inv` (Xs4) | `out_length` | 23.2 | M7 13.5, M6 9.7 | 0.159 | 3.7 | 12.3 | 284 | 240 | 1.3 | 2.5 | no |
| refi | `ref_buffer` | `refi_length` | 3.8 | M6 3.5, M7 0.3 | 0.174 | 0.66 | 11.9 | 45 | 840 | 0.28 | 1.5 | no |
| refs | `ref_buffer` | `refs_length` | 2.6 | M7 2.6 | 0.147 | 0.38 | 12.5 | 33 | 3350 | 0.03 | 0.6 | no |
| sel | `counter` | `sel_length` | 6.1 | M6 6.1 | 0.176 | 1.07 | 11.9 | 72 | 1120 | 0.56 | 1.2 | no |
| selb | `counter` | `sel_length` | 6.1 | M6 6.1 | 0.176 | 1.07 | 11.9 | 72 | 420 | 0.56 | 1.2 | no |
| clk_out | `out_buffer` | `out_length` | 2.0 | M7 2.0 | 0.147 | 0.29 | 12.5 | 25 | 450 | 0.50 | 1.6 | no |
| c0 to c5 | `fine_driver` | none | 28.5 | M6 24.0, M7 4.5 | 0.172 | 4.9 | 12.0 | 341 | 2680 to 84 | 0.9 to 4.1 | | no, static |
| g0 to g5, h0 to h5 | `band_driver` | none | 50.2 | M6 27.7, M7 22.5 | 0.163 | 8.2 | 12.2 | 611 | 2680 to 84 | 2.7 to 3.4 | | no, static |
| g6, h6 | `band_driver` | none | 68.2 | M6 27.7, M7 40.5 | 0.159 | 10.8 | 12.3 | 836 | 84 | 7.0 | | no, static |

In each block the wire should be one capacitor from the net to vss, its length times its C per µm times `wirescale` and `cspread`. Each length parameter should default to the length above, so that a bench which places the block alone carries the wire too (DR-28), and `line.sp` sets the four `ring_inv` instances to their lengths.

**Ring nodes.** Every node runs on one M7 track down the middle of its slice (the spine, 11.2 µm from the bottom of the fine bank to the top of the MSB) and on M6 through the stage band to the next stage and to its taps. The hops are 12 µm for p0, p1 and p3 and 6 µm for p2 and p4. p0 also runs 3.7 µm back to its dummy tap in the left column, where the counter's clock tap was, p1 and p2 run 0.3 µm to their dummy taps, p4 runs 9.7 µm to the mux and the counter's fb tap and 2.3 µm down to the detector, and p3 runs 0.3 µm up into the output buffer and 10 µm on along M6, past the stage it feeds, to the counter's clock tap. The two layers come in about equal parts on every node, so `ring_inv` and `inject_mux` can use 0.16 fF/µm and 12.2 Ω/µm for all five within 3%. The worst wire delay is the spine. Fed from the middle, its longer half is 6.1 µm (76 Ω) carrying half of the node's load spread along it, which is 1.3 ps on the 70 fF that a 25 ps edge from a 56-fin stage implies. Because the load and the edge grow together with the band, that stays about half of the tenth at every band. The 12 µm hops come to 1.1 ps into the next stage's 112 fins of gate. The nodes differ by up to 2.8 fF of wire. Adjacent hops must not share neighbouring M6 tracks, because two ring nodes switching against each other would double their coupling, and the band has room to keep a free track or a supply stripe between them.

**refi and refs.** refi rises 0.3 µm from the reference buffer into the stage band and runs 2.8 µm along the mux's reference branch, with a 0.7 µm stub to the counter's refi input. refs runs 2.6 µm on M7 in the column, down to the detector's clock and up to the counter's refs input. Neither needs series resistance. Their loads do matter, because refi carries 0.28 fF more than refs, and the reference buffer's notes give about 2.7 ps of skew for each fF on refs. In `ref_buffer`, rclk is the replica's copy of refs and should carry `refs_length` too, so that the replica keeps tracking the detector clock.

**sel.** sel leaves the counter's bottom edge and runs 0.5 µm into the stage band and then along the whole mux, whose select gates span its 5.6 µm. selb runs beside it on the next M6 track, since the mux's select inverter moved into the counter, and takes the same length. After the mux re-size it drives 240 fins of gate instead of about 130, so its 12 ps edge will slow unless the counter's 10-fin driver grows with it, and a slower edge only widens the margin against the wire.

**clk_out.** The output buffer sits at the top edge, so clk_out is only the 2 µm to the pin across the supply ring. The 20 fF is the customer's load and wire beyond the pin.

**Code lines.** The band and fine codes leave the logic and cross the supply ring to the code drivers under slice p0, and b0 to b5 also go on to the band replica in the reference buffer. The drivers' lines (g0 to g6 and h0 to h6 for the band gates, c0 to c5 for the varactors) run the channel on M6 and drop on M7 into every bank, with the lengths in the table above. c0 to c5 reach the fine banks at the bottom of each slice through a resistor at each bank's entry (1 kΩ on c5 up to 32 kΩ on c0), whose layout form is not chosen yet, the band lines drop 1 to 5.5 µm to their bits, and g6 and h6 climb 6.9 µm to the MSB's gates above the stage band. The codes are static between updates and settle within about 0.1 ns of a 4 ns cycle, so no bench depends on their arrival. We assume the flow drives b0 to b6 and f0 to f5 with a kit BUFx4 (12 output fins, about 1.1 kΩ). Their short run to the drivers and the drivers' gates (up to 19 fF on f5) are a load for the flow's output constraints rather than a capacitor in a SPICE block, where an ideal code source would not see it.

A few shorter nets cross into the logic. They are below a tenth of their edges, but each wire at least doubles the small load its block was sized for.

| Net | Driving block | Length parameter | Length (µm) | Layer | C (fF) | Driver |
|---|---|---|---|---|---|---|
| div | `counter` | `div_length` | 8 | M7 | 1.18 | 2 fins, 6.7 kΩ |
| capt | `counter` | `capt_length` | 8 | M7 | 1.18 | 1 fin, 13.4 kΩ |
| bb | `saff` (q) | `q_length` | 4 | M7 | 0.59 | 2 n fins, 6.7 kΩ |
| refc | `ref_buffer` | `refc_length` | 7 | M7 | 1.03 | 2 fins, 6.7 kΩ |
| ref_in | source | none | 1.6 | M6 | 0.28 | 500 Ω |

## Band bank bottom plates

Each bit's switch sits under its own capacitor, below the corner where the bottom plate's bus bar comes down, so the strap from the plate to the switch's drain is one row of M2 (0.27 µm, 0.05 fF) and two vias, the same for every bit. What does grow with the bit is the plate itself. With the plates alternating finger by finger, each plate owns half of the bottom M3 fingers, which face the devices and the substrate, and half of the top M5 fingers, which face M6. We keep M2 free under the capacitors except for the wiring of each bit's devices and leave M6 empty over them. The M3 fingers then see the substrate (the rules' context over nothing, 0.0112 fF/µm a finger), which is 0.032 of the capacitance on each plate. The M7 spine, stripes and code drops cover about a sixth of the bank and add at most 0.008, a sixth of the 0.049 that a full M6 plane would. So each plate carries 4% of its capacitor to ground. If M2 and M6 were filled over the bank the share would be 10% (0.0193 fF/µm a finger over M2 and 0.0230 under M6).

| Bit | C (fF) | Area (µm²) | Switch fins | Plate share (fF) | Strap (fF) | Bottom plate (fF) | Switched fraction | Today (0.15 fF) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.1 | 0.43 | 2 | 0.084 | 0.05 | 0.134 | 0.940 | 0.874 |
| 1 | 4.2 | 0.86 | 4 | 0.168 | 0.05 | 0.218 | 0.951 | 0.933 |
| 2 | 8.4 | 1.71 | 8 | 0.336 | 0.05 | 0.386 | 0.956 | 0.965 |
| 3 | 16.8 | 3.43 | 16 | 0.672 | 0.05 | 0.722 | 0.959 | 0.982 |
| 4 | 33.6 | 6.86 | 32 | 1.344 | 0.05 | 1.394 | 0.960 | 0.991 |
| 5 | 67.2 | 13.7 | 64 | 2.688 | 0.05 | 2.738 | 0.961 | 0.996 |
| 6 | 134.4 | 27.4 | 128 | 5.376 | 0.05 | 5.426 | 0.961 | 0.998 |

The bottom-plate capacitor of bit i is then (0.04 C_i + 0.05 fF) times `wirescale` and `cspread`. The schematic keeps each bottom plate's 0.15 fF local wire, which covers the 0.05 fF strap, and adds the plate's 0.04 C_i beside it (`analog/band_bank.sp`). The node side carries the same 4%, which is 10.7 fF a bank on the node at every code. The part that grows with C leaves the bank binary, because every bit loses the same fraction, and the switch drains stay in proportion too because the switch fins double with the bit. Only the fixed strap spreads the carries. By DR-31's rule that a bit switches C²/(C + C_bottom), the carry steps come to 0.94 to 1.07 LSB at 1× wires and 0.89 to 1.13 LSB at 2×, against 0.87 to 1.68 and 0.78 to 2.31 for today's bank by the same rule. These are the wires alone, before the switches' resistance and the device parasitics of DR-21.

The price is load at band 0. The off bits add 10.6 fF to every node through their bottom plates and the node side adds 10.7 fF, 21 fF in all at 1× and 42 fF at 2×, where the bank before the parasitics added about 1 fF. With M2 and M6 filled over the bank it would be 53 fF at 1×.

The bottom-plate bank carried the bottom plates' share but not the node side's. With the node plate's 4% on every node as well (12.4 fF at 309 fF a bank, 13.6 fF with the capacitors 10% high), band 0 would have run near 3.5 GHz at ss by the line's sensitivity there, against the 4.0 GHz limit, and a line run with it gave 2.56 GHz at ss with doubled wires. Shielding the node plate with the bottom plate does not help, because at band 0 the off bits pass their bottom plates' load to the node almost whole. The product's bank therefore puts one plate of every capacitor on VSS and switches the other onto the node through a transmission gate, so an off bit shows the node only the gate's drain side and neither plate's share (`analog/band_bank.sp`, and the paragraph on its area above).

Two other arrangements change the picture. If the switches were gathered in a row at the edge of the bank, every bottom plate would add a run from its capacitor to that row at about 0.15 to 0.19 fF/µm, longest for the bits farthest away and no longer in proportion to C. Unit elements of 2.1 fF, each with a switch under it, would carry 0.134 fF each and be equal at any wire load, and their off units would add 16 fF at band 0 in place of the binary bank's 10.6 fF. The band replica in `ref_buffer` uses the same structure at 0.12 fF a unit, where the 0.05 fF strap is 42% of the unit. Its carries would spread from 0.69 to 2.65 units by the same rule, so a replica that follows the bank has to be scaled with it.

## Supply

Every row has the kit's M1 and M2 rails (18 nm, alternating VDD and VSS at every row edge). The platform's default grid straps them with M5 and M6 stripes at 5.4 µm pitch, but M5 is taken by the capacitors here, so the analog top uses M6 and M7 instead. A VDD and a VSS stripe of 0.288 µm on M7 run along every slice edge from the supply ring at the top of the analog top to the ring at the bottom. Along the stage band, a VDD and a VSS stripe of 0.288 µm on M6 connect them, and via stacks at every gate pitch over the stages and the mux take the current down to the rails. The banks draw current only when a code changes and are fed from their rows' rails at the slice edges.

At 2 mA for the line at tt, each interior slice-edge stripe carries about 0.4 mA to the stage band. Fed from both ends (7.0 µm from the bottom ring and 5.4 µm from the top at 1.39 Ω/µm, the M7 value scaled to the stripe's width), that drops 1.7 mV. The M6 stripe adds 0.8 mV over the 3 µm to each stage, and a stage's 21 single-cut stacks (75 Ω from M6 to M1 by the via values above) add 1.4 mV. That is about 4 mV on each rail, or 8 mV (1.1% of 0.7 V) between VDD and VSS at the middle of a slice, and half of that at 1 mA. Two-cut stacks would halve the via share. These are average figures. A single ring edge draws about 2 mA for 25 ps (70 fF × 0.7 V / 25 ps), and that peak has to come from decoupling near the stages, which neither the schematic nor this floorplan contains yet.

## Corners

Every wire capacitor above is multiplied by `wirescale` and `cspread`, like the 0.15 fF that every local net keeps. That covers the long nets, the plate shares and the straps. The resistances are given for the check against the edges and are not scaled.
