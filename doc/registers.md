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
| STATUS | 2:0 | state | 0 idle, 1 running |
| STATUS | 3 | lock | Lock flag |
| STATUS | 4 | fail | Failure, held until restart |
| STATUS | 6:5 | cause | 0 none, 1 ratio, 2 range |
| STATUS | 7 | gear | 1 in the slow gear |
| STATUS | 8 | inj_en | Injection enabled |
| CODES | 6:0 | band | Band code at the banks |
| CODES | 13:8 | fine | Fine code at the banks |

## NDIV

The whole 16-bit write is checked, so 40 is refused rather than read as 8. A value outside 8 to 16 leaves NDIV as it was and sets FAIL with cause ratio, whether the loop is locked or not. A valid write while inj_en is high drops inj_en for two cycles, and the counter's ndiv changes at the middle edge of those two. The loop then starts again from its start code.

## Overrides

While FINE_OVR is on, the fine code follows its value one edge after the write and the integrator is reloaded with that value every cycle. Clearing the override is bumpless: the integrator goes on from the override value with a zero fraction in the fast gear. The first decision it reads is the one made at the edge where the override was cleared, so the code can first move one edge later. BAND_OVR loads the band register, which keeps its last value when the override is cleared.

## Start-up example

The d_cosim wrapper `loop_host` starts the loop with no writes at all. Its reset values are CTRL enabled with injection on, NDIV, BAND_OVR and FINE_OVR from its parameters with both overrides on. Band, fine and ndiv show the presets from reset, inj_en rises at refc edge 1, and one write of FINE_OVR with the enable cleared lands at edge RELEASE (3 by default). The fine code can then move from edge RELEASE + 1. With RELEASE at 1 it moves from edge 3 at the earliest, because the reference edge at which inj_en rises is not injected and its decision is skipped.
