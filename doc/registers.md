# Registers

The register block sits on refc with a synchronous port of a 4-bit address, 16-bit data and a write enable. A write takes effect at the refc edge that samples `we`, and `rdata` is registered, so it shows the addressed register one edge after the address is applied. Unused addresses read as 0 and ignore writes.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x0 | CTRL | read/write | `RESET_CTRL` (0, disabled) |
| 0x1 | NDIV | read/write | `RESET_NDIV` (16) |
| 0x2 | BAND_OVR | read/write | `RESET_BAND_OVR` (0, override off) |
| 0x3 | FINE_OVR | read/write | `RESET_FINE_OVR` (0, override off) |
| 0x4 | STATUS | read only | |
| 0x5 | CODES | read only | |
| 0x6 | CAL | read only | 0 |
| 0x7 | WIDTH | read only | 0 |

The reset values are parameters of `kolmad_ctrl` (and of `regs`), so a bench can start the loop without any writes. The product keeps the defaults in parentheses.

## Fields

| Register | Bits | Field | Meaning |
|---|---|---|---|
| CTRL | 0 | enable | Starts the sequencer. Clearing it drops inj_en and puts the fine code back to its start code |
| CTRL | 1 | restart | Writing 1 gives a one-cycle restart, which clears FAIL and reloads the start code. Reads as 0 |
| CTRL | 2 | inj_off | Holds inj_en low and the fine loop still |
| CTRL | 4:3 | gear | 0 automatic, 1 fast, 2 slow, 3 automatic |
| CTRL | 5 | freeze | Holds the fine code and the integrator |
| NDIV | 4:0 | ratio | Ratio N as checked, 8 to 16 |
| BAND_OVR | 6:0 | value | Band code loaded while the override is on |
| BAND_OVR | 15 | enable | Band override on |
| FINE_OVR | 5:0 | value | Fine code forced while the override is on |
| FINE_OVR | 15 | enable | Fine override on |
| STATUS | 2:0 | state | 0 idle, 1 start, 2 search, 3 acquire, 4 track (locked), 5 relock, 7 fail |
| STATUS | 3 | lock | Lock flag |
| STATUS | 4 | fail | Failure, held until restart |
| STATUS | 6:5 | cause | 0 none, 1 ratio, 2 range, 3 timeout |
| STATUS | 7 | gear | 1 in the slow gear |
| STATUS | 8 | inj_en | Injection enabled |
| CODES | 6:0 | band | Band code at the banks |
| CODES | 13:8 | fine | Fine code at the banks |
| CAL | 15:0 | band_period | Ring period added by one band step, from the calibration counts, in sixteenths of Tref/2^16 |
| WIDTH | 5:0 | width | Band step in fine codes, learnt at the first band step in lock (0 until then) |
| WIDTH | 15 | calibrated | The band calibration has run since the last restart |

## NDIV

The whole 16-bit write is checked, so 40 is refused rather than read as 8. A value outside 8 to 16 leaves NDIV as it was and sets the fail flag with cause ratio, whether the loop is locked or not; the loop runs on at the ratio it has, and the flag holds until a restart. A valid write in search, acquire, track or relock drops inj_en and lock and enters relock. Once the loop has locked, the band for the new ratio is predicted from the locked band and fine code, whose period is exactly Tref/N, then checked with one 128-cycle count and corrected by that count's own estimate, rounded to the nearest band when the ring is fast. A band that counts slow by less than 3/4 of the mean band step is left for the next faster band without another count, because the smallest band step is 0.77 of the mean. When a fast and a slow count have one band between them, that band is taken without a count. If the band taken is slow at fine code 0 after all, the band step moves one band faster within eight cycles. Before the first lock it is a full search. The counter takes the new ratio only while inj_en is low on both sides of the edge, and acquisition starts again from fine code 0.

## Start-up sequence

After reset the state is idle. Setting CTRL.enable starts it: 64 refc cycles of start-up wait, then the band search with injection off and the fine code at 0. A cold search first measures the period a band step adds, from counts at bands 32 and 96 (ratio 8, 256 cycles each, readable in CAL), then halves the band range with windows that grow from 16 to 128 cycles and walks to the slowest band whose ring is still fast. Injection then starts (acquire) and the fine loop runs in the fast gear from code 0 until the slow gear's lock rule holds (track). The fast gear moves the code 5/8 of a code a decision and hands over to the slow gear at its fourth sign change once its swing spans a code and a quarter. The slow gear then starts at 1/8 of a code a decision and halves its step at every fourth sign change down to 1/64, while a slow gear forced through CTRL.gear steps 1/64 from its first decision. Without lock for 2048 injected cycles the state goes to fail with cause timeout, a band out of range at either end gives cause range, and fail holds inj_en low until CTRL.restart. In lock, a fine code that the detector pushes against a rail for 16 cycles running steps the band and moves the code by the learnt width (WIDTH); a loop locked at a rail, whose decisions still change sign there, stays in its band. With BAND_OVR on, the wait and the search are skipped and injection starts from the override band.

## Overrides

While FINE_OVR is on, the fine code follows its value one edge after the write and the integrator is reloaded with that value every cycle. Clearing the override is bumpless: the integrator goes on from the override value with a zero fraction in the fast gear. The first decision it reads is the one made at the edge where the override was cleared, so the code can first move one edge later. BAND_OVR loads the band register, which keeps its last value when the override is cleared.

## Start-up example

The d_cosim wrapper `loop_host` starts the loop with no writes at all. Its reset values are CTRL enabled with injection on and the gear from its GEAR parameter, NDIV, BAND_OVR and FINE_OVR from its parameters with both overrides on, so the sequencer goes straight from idle to acquire. Band, fine and ndiv show the presets from reset, inj_en rises at refc edge 1, and one write of FINE_OVR with the enable cleared lands at edge RELEASE (3 by default). The fine code can then move from edge RELEASE + 1. With RELEASE at 1 it moves from edge 3 at the earliest, because the reference edge at which inj_en rises is not injected and its decision is skipped.
