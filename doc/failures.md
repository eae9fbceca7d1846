# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix. The block notes in `doc/blocks/` give the figures around them.

## Loop and benches

| Failure | Cause | Fix |
|---|---|---|
| The behavioural loop started 141 ps late instead of 20 ps | The operating point of the all-behavioural deck did not converge, so ngspice fell back to a transient operating point, which ignores `.ic` on `vctrl`. The loop still settled, to a 0.4 ps offset. | Fixed with the next entry: the behavioural variant now starts 18.8 ps late and locks (`make bench-behavioural` at tt). |
| The whole transistor loop had no DC operating point at ff, and at tt only with noopiter and a looser abstol | Newton, gmin stepping and source stepping all failed on the full deck at ff, while every block alone converged. | The loop run takes the operating point of bias, V-to-I and pump alone (which converges in a second), sets those nodes and `vctrl` with `.ic`, and starts the transient with `uic`; the logic nodes settle within the first cycle, before the start at 1 ns. |
| The behavioural lock detector stopped the loop run with a singular matrix | Its clock-presence ramp was a current source into a capacitor, which has no DC path. | The ramp is charged through a resistor from vdd. |
| The behavioural loop never showed `inwin` | The window delay (35 ps) was shorter than the behavioural PFD's own reset pulse (about 36 ps), so every cycle read out of window. | Window set to 50 ps, the pulse plus about 10 ps, as the transistor lock detector does. |
| The transistor loop had no DC operating point | The PFD's flip-flops held their set state on a dynamic node with only a pull-up keeper, so with the clocks stopped that node floated. | A weak pull-down keeper (l=40n, one fin) on each flip-flop's output node makes both states static. The PFD bench still gives a gain of about 1 with no dead zone. |
| MCBL runs printed "singular matrix" at the operating point | The dummy gate on `outb` was an NMOS with drain, source and body on vss, which leaves the model's internal drain node undefined. | The dummy is now a small inverter of two fins each way, which is also closer to the two phgen inputs that it stands for. |
| CI failed: the loop run at ff passed its 40-minute time-out, and the other loop runs took 36 to 38 minutes, against the 30 minutes a corner that the specification allows a transistor loop run | CI runs the stock ngspice build, which ran the same loop deck at tt 4.2 times slower than the build used while designing (542 s against 128 s), and the loop and line runs were held to a 1 ps time step (the start bench to 0.5 ps). | The line and loop runs take steps of up to 2 ps and the start bench up to 2 ps. At tt the loop deck then ran 190 s against 315 s, with the static phase error 0.37 against 0.32 ps and the ripple jitter 0.005 ps both ways (`build/dev/speed`, the loop deck with only its largest step changed; 4 ps gave 0.03 ps of jitter, 8 ps stopped the run). Bench times are now timed on the stock build. |
| The start bench stopped with "timestep too small" | Its ideal line delay was a transmission line driven by a controlled source straight into an MCBL gate. | The bench delay is a digital buffer between bridges with 20 ps output edges. |

## Swapping blocks into the loop

The loop was first closed with every leaf replaced by its behavioural stand-in (`benches/behavioural/`), then the leaves were swapped for their transistors one at a time at tt, in the order below, each step a loop bench run with the leaves after it still behavioural. The runs are `build/dev/loop-tt-swapN`, made by `benches/dactap_bench.py loop --dev tt --behavioural ...`.

| Step | Leaves on transistors | Outcome |
|---|---|---|
| 0 | none | Settled to a 0.4 ps offset; started 141 ps late (see above) |
| 1 | mcbl | Settled to 0.3 ps; `inwin` never high, from the behavioural window |
| 2 to 4 | adding vtoi, bias, inbuf | Settled to 0.1 ps and locked |
| 5 | adding tapbuf | Broke: no DC operating point with the behavioural phgen driving transistor buffers; passed over, since step 6 replaces that phgen |
| 6 to 9 | adding phgen, pfd, cp, startctl | Started 27 ps late, settled within 4.4 ns to 0.24 to 0.44 ps; `inwin` from the behavioural detector stayed low |
| 10 | adding lockdet | Broke: singular matrix at the operating point, from the lock detector's trim loads (gates tied across vss). Fixed by ideal capacitors |
| 11 | every leaf | See the loop bench results in the README |

## Blocks

| Block | Failure | Cause | Fix |
|---|---|---|---|
| dactap_vtoi | A replica diode-connected at `vpb` could not be fed | `vpb` reaches about 30 mV at the fast end, so a transconductor sinking from `vpb` sits in deep triode. | The replica drain moved to an internal node, and `vpb` is driven through a source follower. |
| dactap_vtoi | No slope from 0.15 V to 0.3 V of `vctrl` | nmos_lvt is below threshold there (about 0.3 V at tt). | A degenerated PMOS driven by `vctrl` carries the slow end. |
| dactap_bias | Not settled 30 ns after power-up | Ratio 4 with 0.5 pF on `vbn` gave a 9 ns time constant after the start-up detector released. | Ratio 8 and 120 fF. |
| dactap_bias | Transients aborted with "timestep too small" while disabled | Newton chased nanoamp leakage at the default abstol. | The block bench sets abstol to 10 pA. |
| dactap_cp | Up current 19% short at `vctrl` = 0.55 V | The replica amplifier's NMOS pair could not pull the source gate low enough. | PMOS pair through source followers into one symmetric load. |
| dactap_cp | Up and down 6.1% apart at ss, `vctrl` = 0.55 V | 0.55 V lies 35 mV above the top of the control range at ss (0.515 V); the source has about 50 mV of headroom left. | Open. At the ss range end the mismatch is 4.6%. |
| dactap_pfd | upb lagged up by 2.1 ps at tt | The transmission gate that matches the up path was too strong on its NMOS side. | One NMOS and two PMOS fins. |
| dactap_pfd | Reset pulse 29.8 ps at tt and 39.8 ps at ss | Two-fin devices in the reset path. | Three fins on the main reset devices (24.5 ps at tt). |
| dactap_phgen | `ph` never rose in the first cut | The edge pulse ended after about 10 ps, before `ph` crossed, and the keeper pulled it back. | 2 fF on each pulse-timing node. |
| dactap_phgen | Duty moved by up to 0.4% with the input duty | An input device next to `ph` stayed on while its input was high and loaded the opposite edge. | `ph` is driven only through pulse-gated devices. |
| dactap_inbuf | Skew sigma of 0.52 ps between `lin` and `ref` | Edge-setting devices were single instances. | Split into one-fin instances (0.29 ps). |

## Control logic, model and benches

| Failure | Cause | Fix |
|---|---|---|
| The model's delay fit left errors of up to 0.69 ps an element, with the same sign pattern in every band | The element current was fitted as a quadratic in `vctrl`, but the V-to-I stage hands over from its PMOS to its NMOS transconductor near mid-range, which a quadratic cannot follow. | The fit factors the delay table into a band term and a `vctrl` term by a singular value decomposition, with the intrinsic delay scanned, and the current is a quartic through the five points. The worst error is now 0.07 ps at tt and 0.15 ps at ss. |
| The short-line sweep stopped at ff with no operating point once the phase path (phgen, tapbuf and a sampler) joined it | Newton, gmin and source stepping all failed on that deck at ff, as they do on the whole loop. | The supply and bias enable ramp up from zero, and the sweep holds its first point for eight extra holds (10 ns) while the bias settles; only the holds after those are measured. |
| The model run hung at time zero | The clock process started before the period had been read from the plusargs, so it looped with zero delay; a release time earlier than the reset sequence also gave a negative delay. | The clock waits for a period above zero, the preset run skips the reset sequence, and a release time in the past is an error. |
| The model's pump integration could stall | Rounding left the integration a fraction of a femtosecond short of the event time, and the loop never ended. | Steps below a femtosecond are dropped and the time is set to the event's. |
| With pump code 2 everywhere, the loop gain at the 2.4 GHz lock point was 0.10 at ss and 0.13 at ff, so the loop run would need about 115 cycles to settle by its test, over 30 minutes on the stock ngspice | The control capacitor of 0.3 pF and a single pump code leave G low in the fast bands and near the fast end of the range, where the line's delay per volt is smallest. | The control capacitor is 0.2 pF and the pump code follows the band (`tools/pump_table.py`). G at the 2.4 GHz lock points is now 0.27, 0.20 and 0.20 at tt, ss and ff (model bench). |
| The pump fit of a swapped slow divider stopped the bench instead of reporting the pull | The two DC points for each pull's resistance sat around the nominal level, so a pull that ended elsewhere gave a fit that disagreed with its own open level. | The two points now straddle the measured open level. |
| The logic bench expected loss of lock after a quarter-period phase step of the input, and never saw it | In a delay-locked loop the line delays the input itself, so a phase step reaches the line and the reference alike and the error leaves the window for only one or two compares, fewer than the four logic cycles that declare loss. | The phase-step case now checks that lock holds, and a frequency step beyond the locked band's reach (1.6 to 2.4 GHz) checks the loss of lock, the sticky bit and the restart. |
| `ckok` fell 5.2 periods after the clock stopped at ss and 2.4 GHz, against the five that the logic bench allows | The presence nodes' time constant (200 kohm and 10 fF) grows by rfac times cfac and with temperature. | 150 kohm: the nodes still stay below a quarter of vdd at 1.6 GHz. |
| The loop gain at the model's lock point at ss and 1.6 GHz is 0.074 | The search keeps band 2 and the centring step moves to band 3, whose fast end is 0.11 ps below T/16, because the fast check level sits at the end of the control range with no guard. The lock point is at 0.498 V, where the V-to-I's slope is flat. | The guarded check levels (0.55 and 0.27 vdd) and the wider overlap put the lock at ss and 1.6 GHz at 0.353 V in band 3 with G = 0.133 (model bench, `build/signoff/params-ss`); the least G between the check levels over all bands stays on the pending list (`loop_gain_least`). |
| The loop run's bias-point deck had no operating point at ff | The filter that kept the band bits out of that deck matched every name beginning with b, so `bias_en` was dropped and left floating; tt and ss converged all the same. | The filter names b0, b1 and b2, and a test checks that the deck drives every static input. |
| The transistor loop at ss settled four times slower than the model: the error fell by about 0.05 of itself a cycle against the model's 0.2, and the loop run did not settle within its length | The pump steers its idle current into a dummy node that a unity-gain buffer holds at `vctrl`. With 10 uA tails the buffer could not follow at ss in the lower half of the range, the dummy node sagged 50 mV below `vctrl`, and each switch to `vctrl` shared the drain nodes' charge, which ate most of every correction (a short loop deck at ss, `build/dev/loopdbg`, and a DC drive check of the buffer, `build/dev/cpdyn`). | Buffer tails of 24 fins (about 120 uA), with the pairs and mirrors scaled; the dummy node then stays within about 15 mV, and the first cycles fall by about 0.13 of the error a cycle. The loop run's slack was raised to the decay part of the model's settling, so a loop that settles up to twice as slowly is still measured. |
| The model settled up to 19% slower than the transistor loop at tt and 23% at ff | The model's element delay followed `vctrl` at once, but `vpb` carries the gates of all 20 elements and settles with a time constant of 80 to 180 ps, so each correction reaches the line spread over the next two edges (step of `vctrl` at tt with the line's load, `build/dev/vtoistep`). | The V-to-I model has one pole, fitted from a step of `vctrl` with 20 elements on `vpb` (the pump deck's `vtoi_step`). With it the model is 8% from the transistors at tt and 19% at ff, from the same loop runs. |
| The model settles 29% faster than the transistors at ss (4.07 against 5.77 ns) | After the first cycles the transistor loop's error falls by only 0.81 to 0.86 of itself a cycle against the model's 0.80, and more slowly as the error shrinks, which the pump's DC currents in the model do not show. Three attempts are recorded: dummy-buffer tails of 8 fins, then 24 fins (the ss loop no longer stalls, but still trails), and 48 fins in a short ss loop deck (ratios 0.85 to 0.93 against 0.87 to 0.92 with 24 fins, too little to keep). | The row was left open with its figure then; it is met on the line of this release (18.96% at ss; see the section on the line over corners below). The next step is a pump fit from a PFD-driven transient at the loop's own pulse widths, or a pump whose steering does not depend on the dummy node. |

## Line over corners and phases under mismatch

| Failure | Cause | Fix |
|---|---|---|
| The line delay followed the supply: a 20 mV step moved the element delay by -0.99 ps at ss | The V-to-I's fixed share came from a resistor divider of vdd, and its slow-end PMOS transconductor saw vdd - `vctrl` with `vctrl` held to vss. | The V-to-I makes its own reference (the Vgs of a wide diode held across a resistor string by a small amplifier, so the shares follow 1/R), the slow end is a PMOS pair steered against a tap of that string with its current set by a tail, and a half-size follower copy returns current to the replica. The line bench now gives -0.024 ps/mV for the 16-element line at ss (the first cut -0.53 ps/mV at tt). |
| A fixed share mirrored from the beta multiplier's `vbn` still moved 4.4% per 20 mV of supply | The beta multiplier's degenerated device sits near triode. | The reference is built inside the V-to-I, with its diode current copied from its own loop; `vbn` is no longer used there. |
| An error amplifier with a PMOS input let the string voltage move 12 mV per 20 mV of supply | Its output had to follow vdd through a finite gain. | NMOS input pair with a PMOS mirror load. |
| The reference took 12 to 16 ns to start at ss | The start pull and the amplifier's tail waited on `vbn`, and a 300 kohm start resistor was too weak. | A detector on the string pulls the gate line down until the string passes about 0.15 V, and the tail is a resistor. |
| A supply step read -0.24 ps while the replica current moved by less than 1% | The follower's Vgs moves with `vpb` and pushed the replica toward triode. | A half-size follower copy returns a current that tracks `vpb` to the replica node. |
| `vpb` took 735 ps to settle at ss | The wider sinks loaded the replica node. | The replica's pole capacitor went from 200 to 100 fF (414 ps at ss). |
| The bands overlapped by 8.3% at ss (bands 1 and 2) | Binary band steps of 1.2, 2.4 and 4.8 fF against a fine range of about plus or minus 10% at ss. | Smaller band steps (1.05, 2.05 and 3.75 fF) and the wider fine range of the new V-to-I: the least overlap at ss is 43% (line bench). |
| With the check levels at the ends of the control range a lock point could sit where no drift can be followed; the logic bench's drift case lost lock at tt and ss with the line 4% slower | No guard: the fast check level was the fast end of the range. | The check levels moved to 0.55 vdd and 0.26 vdd, where the delay has room for the drift of the supply's 5% and a 30 C step at every corner (drift study and line bench). |
| The phases missed both mismatch rows in the first cut (5.8 ps and 2.04% at tt over ten seeds) | The phgen's single-fin input devices sat on the tap's slow ramp, where a 20 mV draw moves an edge by about 1.4 ps; the tapbuf was single instances; the MCBL's rising edge spread was 0.94 ps an element (0.63 ps from the pull-down that receives the ramp and 0.63 ps from the source that makes it). | The phgen's input nmos is split into eight one-fin instances, its later edge devices into four, and its reset path matched to its set path by a dummy inverter; the tapbuf is split into three and four instances; the MCBL's pull-down receiving the ramp is sixteen one-fin instances and its second source ten one-fin units of 12 kohm (0.63 ps an element in the element run). |
| The reset edge of the phgen ran 3.3 ps ahead of its set edge after the split, then 1.9 ps behind at ss with a 0.5 fF capacitor on the reset pulse node | The four-instance reset stack was much faster than the old single-fin stack, and a capacitor scales with cfac while the gates do not. | A dummy inverter (4 nmos, 5 pmos fins) on the reset pulse node, which tracks the set path's extra stage over the corners. |
| The wrap spacing carried a fixed -0.78 ps | Tap 16 drives two phgen inputs and the reference dummy's output none, so the loop locks a slower tap 16 to a faster reference; tap 0 was unloaded likewise. | Two phgen instances in `dactap_vcdl` put a set and a reset input on tap 0 and on the reference dummy's output, as on every phase tap. |
| The heavier taps made the line 9% slower, 27.2 ps at the fast end at ss against 26.0 ps | The phgen inputs and the MCBL's dummy grew from 4 to 20 fins. | The fixed capacitors went from 2.55 to 2.15 fF, so the node capacitance is as before (24.9 ps at the fast end at ss); a first cut to 1.40 fF overshot to 20.7 ps and lowered the node capacitance that the random jitter rests on. |
| The mismatch bench lost its first phase edges: the phases became periodic only three periods after the start | With `uic` every element's outb started at vss, so every out rose at once and the line took about three periods to shed that edge. | The bench starts every element with outb at vdd, its quiescent state with the input low. |
| A seed's lock lay outside its two `vctrl` levels | Draws on the bias and V-to-I move the whole line at once, by tens of millivolts of `vctrl`. | The bracket first moves by the seed's own shift of `vpb` at its bias point, and a seed whose lock still lies outside runs again around the straight line's zero, at most twice. |
| At tt one seed's lock search took five levels and never bracketed the lock (errors of -1.71, -20.1, -0.12, -0.01 and -0.00 ps) | The lock error bends toward its zero near the slow end, so the straight line through the two nearest levels lands just short of the zero each time and the levels approach it from one side. | A level within 0.02 ps of the lock is taken as the lock, and each new level goes 1 mV past the straight line's zero (`build/dev/mismatch-tt-s11`, seed 7). |
| That seed locked at 0.181 V, below the slow check level of 0.188 V, in a band the search would not keep for that die | Draws on the bias and V-to-I move the lock of the whole line by tens of millivolts. | A seed whose lock lies past a check level is run again in the band that the edge checks would move to, as the search does. |
| With no mismatch the wrap spacing read -0.93 ps and spacing 6 +0.76 ps at tt | The phase detector's feedback input hung on tap 16, so element 16 drove one more load than the elements before it, and tap 0 had no such load against the reference dummy's output. | The detector takes its inputs from the outputs of the two load dummies (after element 16 and after the reference dummy), so every tap and the reference dummy's output carry the same loads; the nominal spacing error fell from 0.93 to 0.37 ps at tt (`build/dev/mismatch-tt-s11` and `-s12`). |
| At ss the mismatch bench's nominal run lost phase edges in its hold, and the transistor loop's first compare read +41 ps against the +20 ps that the bench set | Both decks start with `uic` from the bias point of bias and V-to-I, but without an initial condition on vdd, so every capacitor to vdd started as if vdd were at zero: the V-to-I's reference nodes began about vdd above their bias point, the reference fell to its zero-current state and restarted through its start-up path, and `vpb` reached its level only after about 1.5 ns at ss (a probe of `vpb`, `pg` and `vrt` in the ss nominal deck, `/tmp` run not kept). At tt the restart was shorter and left the lock error still moving by 1 to 4 ps a cycle in the measured periods. | Both decks set `.ic v(vdd)`; with it `vpb` holds its bias point from the first picosecond. |
| At ss the whole line, with no mismatch, locked band 0 at 0.41 V, past the fast check level of 0.365 V, and three of ten mismatch dies needed 0.47 to 0.61 V; the search would have set no band at 2.4 GHz | The fixed load of 2.15 fF left band 0 at ss exactly at T/16 at the fast check level on the short line (26.00 ps), with no room for the whole line's 2.2% or the dies' spread (`build/dev/mismatch-ss-s13`). | Fixed load 1.65 fF and band steps 7% larger (1.12, 2.19, 4.01 fF): band 0 at ss is 23.04 ps at the fast check level and band 7 at ff 41.80 ps at the slow one (`build/dev/line-CORNER-s14`); the nominal ss lock moved to 0.248 V. One die of ten at ss now locks below the slow check level with no band beyond it (pending row `band_search_die_spread`). |
| The loop run at ss stopped with the loop settled at cycle 60, too late for its 24-cycle window in 64 cycles | With band 0 on pump code 3 the model settled sooner, and the slack, as long as the decay part of the model's test, left the transistor loop too few cycles; the transistor loop at ss settles more slowly than the model (row `model_agreement`). | The slack is as long again as the model's settling, so a transistor loop twice as slow is still measured. |
| With every wire load doubled the line bench at ss finds no band at 2.4 GHz | Band 0 slows by about 13% with 0.3 fF on every local net (`build/signoff/wire-line-tt`: 18.90 against 16.66 ps at the fast end at tt), and at ss band 0 had 9.6% in hand at the fast check level. | Open: the wire-load study in the datasheet; a drawn layout would have to hold the wire load near 0.15 fF a net or the fixed load come down further. |
| The model's settling at ss stayed 26% from the transistors' on the new line (`build/dev/loop-ss-s11`) | Part of it was the loop deck's start: without an initial condition on vdd the V-to-I's reference restarted during the first nanoseconds, so the first compares saw a line still settling (start error +41 ps against +20 ps). | With `.ic v(vdd)` and the pump code of band 0 at 3, the ss loop gives 18.96% against the 20% allowed (`build/dev/loop-ss-s15`), a narrow margin; the transistor loop still settles at cycle 60 against the model's 30, so the pump fit from DC currents remains the first suspect. |

## Second pass of the line

| Failure | Cause | Fix |
|---|---|---|
| Between their check levels adjacent bands only touched at ss (bands 0 and 1 by -0.05%, `build/dev/line-ss-h3`), so a die could fall between two guards wherever two bands meet | Band 0 at ss spanned only 1.20 to 1 in delay between the check levels: the fast end at ss is bound by the sources' headroom, and the V-to-I's steered share was a third of its current. | Six copies of the fixed share and nine of the steered tail instead of nine and six, the check levels at 0.25 and 0.57 vdd instead of 0.27 and 0.55, and band steps of 1.01, 1.97 and 3.61 fF. Band 0 at ss spans 1.30 to 1, and the least overlap between the check levels is 19.9%, 7.6% and 32.7% at tt, ss and ff (22.8%, 10.3% and 36.0% with 0.3 fF; line bench runs `build/signoff/line2-CORNER` and `wire2-line-CORNER`, transistors). |
| With every wire load doubled the line found no band at 2.4 GHz at ss | Band 0 at ss was 26.0 ps at its fast check level with 0.3 fF, against 26.04 ps of T/16. | Fixed load 1.10 fF instead of 1.65 fF: band 0 at ss with 0.3 fF is 23.68 ps at its fast check level, 9% faster than T/16 (`build/signoff/wire2-line-ss`). Band 7 at ff keeps 46.1 ps at its slow check level against the 41.4 ps aimed at (`build/signoff/line2-ff`). |
| Wider sources (three fins in the first stage and two in the second, replica to match), tried for the coverage at ss, cut band 0's range between the check levels at ss from 1.28 to 1.24 to 1 (`build/dev/vtoi-me/ls`, short-line sweeps) | The fast end gained 9% of current at ss, but the slow end gained as much, and the drain capacitance of the wider devices took back part of the speed. | Not kept: the fixed load came down instead (previous entry). |
| The element current spread from die to die by 11.6%, 8.5% and 15.6% (one sigma over 24 dies) at tt, ss and ff, against the 2% aimed at | Every copy of the V-to-I's reference current is a current mirror. The copies on the gate line `pg` were undegenerated PMOS in weak inversion, where a 20 mV draw moves a device's current by about 15%, and the NMOS sinks carry only about 60 mV on their resistors (spread run of the mismatch bench with each device group drawn alone, `build/dev/mismatch-CORNER-h3-stems`: the reference copy `Npm` 40% of the variance at tt, the fixed-share copy `Npf` 33%, the sinks `Nno` 28%). | Attempt 1, kept: a source resistor of 40 kohm a fin on every `pg` copy, and the single devices of the follower and its copy split into instances; 10.4% to 8.9% at tt and 7.3% to 6.8% at ss on 24 dies (`build/dev/vtoi-me/sp`). Attempt 2, not kept: the NMOS mirrors in twice the instances gave 9.6% and 7.4%, no change that 24 dies can show. Open: with about 100 mV of degeneration at this supply a mirror keeps a tenth of each draw, so 2% needs either some twenty times the instances of every mirror or a V-to-I whose current a single amplifier sets as a voltage across a resistor. Between the check levels the spread is mostly a scale common to both ends (correlation 0.96 at ss, shape sigma 2.0%), which the tiling holds. |
| The short line that the line bench and the model use ran about 2.2% faster than the whole line | Tap 0 of the short line drove no phase generator input, where the whole line hangs a set and a reset input on it, so element 1 ran 1.3 ps fast at tt (`build/dev/shortline-h4`, per-element delays). | The short line carries the same pair on tap 0; it now runs within 0.17% of the whole line at tt, ss and ff. |
| The model's delay was off the short line by up to 0.8% at tt and 1.3% at ff between its five `vctrl` points, about 3 ps on the 16-element line | A quartic n(v) through five points, with one T0 for every band. | A monotone cubic n(v) through nine points of band 4, and T0, Q and P a band; within 0.11% at tt and ss and 0.30% at ff (`build/dev/fit-h6`, against 9- and 17-point sweeps). |
| The model bench stopped at ff with a singular matrix in the pump deck | The lone bias of the start-time run sat disabled beside the V-to-I and pump during their DC sweeps, and its start detector's device left the matrix singular at ff once the V-to-I changed. | The lone bias runs in a deck of its own. |
| Estimated random jitter of 679 fs at tt on the line before this pass (`build/dev/jitter-tt-h1`), against 500 fs | The V-to-I's noise reaches all 32 sources through `vpb` (534 fs), then the line's own thermal noise (318 fs). | Open, see the jitter section of the datasheet. The new V-to-I brought the `vpb` term to 337 fs at tt. Attempt, not kept: 1 pF on `pg`, on the fixed share's gate line and on the steering pair's reference cut the `vpb` term to 210 fs at tt (`build/dev/vtoi-me/jt`), but the reference then took about 19 ns to start instead of 0.9 ns, because its amplifier slews about 5 uA into the filter. |
| The logic bench's start time-out case in manual band 7 at 2.4 GHz claimed lock at ss and ff on the new parameter sets | Band 7's fast end at ff now lies within the lock window of one period at 2.4 GHz (418.6 against 416.7 ps), and manual band 6 at ss, whose fast end is 1.81 periods, locked in the model, so a slow manual band no longer gives a start that cannot lock. | The case starts in manual band 0 at 1.6 GHz, whose slow end lies short of the period by more than the lock window at every set, and the bench insists on that margin. |
| The mismatch bench at ss stopped in the CI run on a clean clone of 7e81bb9 | One die's bias point (seed 5 in band 0 at 0.3825 V) raised a singular matrix at a split device of the V-to-I's follower copy during gmin stepping. | A 10 Tohm shunt on every node of the mismatch bench's bias-point deck, which leaks under 0.1 pA; that deck then converges with no warning. |
| The model's settling at tt came out 37% slower than the transistors' in the CI run on a clean clone of 7e81bb9, where the line before gave 3.3% | The pump's charge per compare is not what its DC currents give. Driven by the detector, the pump at tt delivers 11 to 15% more charge per picosecond of skew than its DC currents, and it balances at +1.1 ps of skew at 0.38 V, where the model's detector and DC currents balance at -0.76 ps (pump charge runs `build/dev/qoff-*` and `pulses-tt-a2`, transistors). The transistor loop at tt settled to +1.08 ps and the model to -0.7 ps; at G = 0.11 the 10% band around each final value is crossed about four cycles apart. The two trajectories were otherwise alike in their first ten cycles (the tt loop run `build/signoff/a1-loop-tt`). | The pump deck now also drives the pump from the detector at every code and grid point (skews of +10, -10 and 0 ps, each run from its own operating point), and the model's pump currents are those that give the measured charge of each compare at the model detector's widths. With that fit, the model run from the transistors' first compare (+20.29 ps) settles in 4.456 ns against the transistors' 4.455 ns at tt (the same tt loop run's waves, a scratch model run with the new pump fit on that run's other fit inputs). |
| The mismatch bench's levels were not settled when it read them, and its nominal lock at tt sat 14.5 mV above the lock that a level run there reads | Under `uic` the models' internal nodes, which `.ic` cannot name, start at 0 V and knock the V-to-I off its bias point; it then relaxes by a factor of about 0.77 a period, so after five periods each level read 1.3 to 1.9 ps high. The lock was also the straight line between two levels up to 100 mV apart, on a curve whose slope changes severalfold (`build/dev/mismatch-tt-h1/explore`, transistors). | Every bias and V-to-I node is held at its bias point through a switch until 40 ps, before the first clock edge; the lock error then moves by under 0.01 ps a period from the second line edge on, and a level that still moves by more than 0.02 ps over its last period fails the bench. Each die's lock is the level nearest it corrected in `vpb` with the nominal line's sensitivities at its lock, whose spread over the dies is 4% where the sensitivity to `vctrl` spreads threefold. A level run at each reported lock reads within 0.08 ps (`build/dev/mismatch-tt-h1b/verify`). |
| The short-line sweep spent eight of its 52 holds waiting for the bias to start, and band 0 at ss was still 0.02 ps slow at the first point after them | The supply ramped from zero so that the whole short line had an operating point at ff. | The bias and V-to-I take their own operating point, and that point and the cells' quiescent latches are held for the whole deck's operating point (`.ic` without `uic`); the sweep starts settled, 15 to 19% cheaper, with the delays unchanged within 0.002 ps at tt (`build/dev/sweep-CORNER-h2accept` against `-h2oldru`). |
| With the pump fitted from its charge per compare, the logic bench lost lock in its tt drift case (band 6, code 0, the line drifted 4% slower from a lock at the fast check level) and its ss case between bands 1 and 2 locked 1 mV above the slow level | The pump's balance moved from -18 to +25 ps of skew across the control range at code 0 (tt): at 0.457 V, where the drift case ends, the model balanced about 11 ps off, so the OR of up and dn outlasted the 35 ps lock window. At idle each source's steering node follows the dummy through a single switch, which cannot pass a low voltage (PMOS) or a high one (NMOS): sp sat 129 mV above `vctrl` at 0.15 V and sn 124 mV below it at 0.55 V, and every pulse began by dumping that step into `vctrl` (operating points of the charge deck, `build/signoff/params-tt`). Dummy switches of the vctrl-side devices made it worse (`build/dev/cpx-tt-dum16`). | A complementary device across each dummy-side switch (32 fins each, gated by the other switch's gate): the balance at code 0 stays within 4.1 ps from 0.15 to 0.45 V and within 2.1 ps at the higher codes (`build/dev/cpx-tt-dumonly32`, charge deck on transistors); it is still 8 ps at code 0 at 0.55 V. |
| With every wire load doubled at ss the settled mismatch bench ran out of levels on the nominal line in band 1 (`build/signoff/a2-mismatch-ss`) | Its lock lies past the top of the control range, where the curve flattens, and the straight line through the nearest levels crept toward it from one side: +69.8, +24.1, +11.6, +4.6 and +1.8 ps at levels up to 0.509 V, short of the end at 0.515 V. | A new level within 20 mV of an end of the range goes to the end, so such a band is measured there once and called out of reach. |
| The line bench's supply sensitivity is read while the line still moves after the step | Three holds follow the step, and the third still moves by 0.009 ps at tt (23.3988, 23.4207 and 23.4297 ps, short-line sweep runs `build/dev/sweep-tt-h2*`). | Open: `supply_ps_per_mv` is a datasheet figure with no row; more holds after the step, or a settled test on them, is later work. |
| The jitter bench at tt stopped in the CI run on a clean clone of 32d1e97 | Its bias-point deck 10 mV above the new lock point (0.398 V) met a singular matrix at the V-to-I's tap node during gmin stepping. | A 10 Tohm shunt on every node of that deck, as in the mismatch bench's; the tt bench then gives 518 fs (`build/signoff/a4-jitter-tt`). |
| The pump's charge deck found no operating point at ff | The detector at full supply at ff fails every stepping method, as its timing deck notes. | Its latches are held at rest (`.ic` without `uic`) for the operating point alone. |
| With every wire load doubled at ss one die of ten (seed 5) found no band at 2.4 GHz | It locks in band 0 at 0.3798 V, 3.7 mV past the fast check level, where the nominal line locks at 0.2727 V: the die's line is that much slower, and band 0 sits only 9% faster than T/16 at its fast check level on the nominal line. | The settled mismatch bench (D8, entry below) puts it in band 0 at 0.373 V, 3 mV inside the fast check level: its lock had come from a straight line between two unsettled levels 40 mV apart. Every die at ss with 0.3 fF now has a band inside its guard (CI run on a clean clone of 32d1e97). |
| The CI run's loop bench at tt, the mismatch bench and the line bench came close to or past their wall time-outs | The tt loop runs 138 cycles at G = 0.11 against 72 before, the mismatch bench judges every die's band as the search does, and the line bench sweeps two more phase generators and four more holds. | Wall time-outs of 90 minutes for the loop and mismatch benches and 25 for the line and model benches; the CPU minutes stand on the pending list (`ci_budget`). |

## Loop bandwidth, missing pulses and simulation cost

| Failure | Cause | Fix |
|---|---|---|
| One missing input pulse moved tap 16 by 113 to 161 ps at 2.4 GHz and ph7 fired after the next ph0 at every parameter set, with the error back in its window within 6 to 9 cycles and no loss flagged (logic bench case `missing_pulses` on the parameter sets of the release before, the pump uncapped, `build/dev/miss`, model) | The detector holds `dn` for a whole period when a reference edge is missing, and the pump delivered all of it: G times 417 ps. | A cap in the pump on each path: a delayed copy of the pulse steers the source or sink back to the dummy node once the pulse has lasted 65 ps at tt, 84 ps at ss and 53 ps at ff (block bench `benches/blocks/cp_tb.sp`, transistors). The model carries the cap fitted from two long compares of the charge deck. |
| With the cap in the pump, the model bench stopped at every corner: the fitted up and down currents were not positive | The pump deck reads its static currents with `up` or `dn` held high at DC, which the cap cuts; the jitter bench's pump noise deck holds both high in the same way. | Both decks hold the ends of the cap's delay chains at their idle levels through 1 ohm, so they read the currents that the cap lets through. |
| The short-line sweep read band 7 at 0.15 V 0.018 ps fast, and a band's first edge after a `vctrl` step 0.05% short of its settled delay | The V-to-I keeps about 0.05% of a `vctrl` step with a time constant near 1 ns, and the sweep stepped `vctrl` every three periods. | Each `vctrl` runs on its own from its operating point and steps only the bands, two periods each with the second edge read (`benches/line_tb.sp`); the line table moves by at most 0.018 ps and the model's lock points by 0.2 mV at tt, and the model bench's line decks take 277 s at tt against 436 s. |
| The mismatch bench spent most of each level warming up: the first line edge was 6 ps off at tt and 16 ps at ss, and only the third was settled | Every level started cold, from the bias point alone, for 4.5 periods. | A band's later levels start from the saved state of a settled level in the same band, at a clock fall, and hold 2.7 periods (3.8 for the second level of a wide bracket, or a rerun of a level that fails the settled test); the nominal line brackets another band's lock around where the committed model puts it. The bench takes 11.6 CPU minutes at tt against 18.3 on the same machine, with every die's lock within 0.1 mV, spacing within 0.009 ps and duty within 0.004% (`build/dev/mismatch-tt-b4` against `-b0`, transistors). |
| At ss the loop's error settled its last tenth with a time constant of 5.5 cycles on transistors against 3.0 in the model, drifting from -1.0 to -1.84 ps after the step had been taken up (loop bench design runs `build/dev/loop-ss-p7` and `loop-ss-d5`, transistors) | The pump's replica bias is slow: its amplifier sets `vbp` on 0.5 pF through 160 nm devices so that the replica node `rep` follows `vctrl`, and while it catches up (18 mV behind at cycle 10, time constant near 6.5 cycles) the pump's balance, and with it the static error, moves. The V-to-I's nodes (`vpb`, `rep`, `vp2`, `fd`) and the pump's dummy node settle within ten cycles (`build/dev/loop-ss-d5`, the same deck with those nodes written). | Open: the model's settling still agrees within 8.9% at ss in the same run, since the tail moves the error by under 1 ps; a faster replica amplifier, or a fitted pole on the model's pump balance, is later work (design review, D5). |
| CI took 214.6 CPU minutes for every child, faults included, against 200 (CI run on a clean clone of d4093d1, 182.4 of them in the benches) | The three planted faults took 31.5: the pump fault ran the whole model bench at three corners (17.0) and the logic fault every case around the model at every parameter set (8.9), though the logic's own unit bench shows its slip in seconds. | The logic bench runs its unit bench and reset test first and the cases around the model only when the unit bench passes; on a patched copy the logic fault stops it in under a second with `failures = 2`. A first try also ran the pump's DC and AC deck first in the model bench's fits and stopped on pull levels out of order, which stopped the pump fault after 17 s at tt; the CI run on a clean clone of b3c8104 showed that signoff counts a fault as caught only where the row's value goes from pass to fail, and a bench that stops gives no value, so that check was taken out again and the pump fault runs the whole model bench. The CI run on a clean clone of f754d87 took 197.1 CPU minutes for every child, 21.9 of them in the faults. |
| In the CI run on a clean clone of b3c8104 the logic bench passed its wall time-out of 10 minutes, and its rows gave no value | It had taken 9.8 wall minutes in the run before, with the other benches sharing the eight cores. | The time-out is 25 minutes, as for the line and model benches; the bench's figures are unchanged. |
| The jitter bench with identical parallel fins merged stopped on a singular matrix at an internal node of a receiver device in its noise deck (design run `build/dev/jitter-tt-m`) | Not looked into: merging was tried on it only for run time. | The jitter bench keeps every device instance, since its noise sources are the instances; it takes 2.50 CPU minutes at tt alone on the machine (`build/dev/jitter-tt-u`). |

## Logic flow and corner crossings

| Failure | Cause | Fix |
|---|---|---|
| The stock flow stopped in synthesis on the clock-lost bit: an unmapped `$_ALDFFE_PNP_` cell (flow design run `build/dev/flow1`) | The bit was a flip-flop with an asynchronous load (0 from `reset_n` in reset, 1 on clock loss); the kit's cells have no such flip-flop. | The bit is a flip-flop with an asynchronous set from a low `ckok`, cleared on the `ck4` edges that release `reset_n` and masked to 0 while `reset_n` is low. The logic's unit bench (23 cases, no failure), the reset test (no unknown output) and every case around the model at every set (`make logic`, no failure) pass on it; the planted logic fault was made again on the new code and its unit bench still fails it (2 failures). |
| At slow and cold (ss, 0.665 V, -40 C) the operating points failed by every stepping method in the block benches of the phgen, the receiver and the start control, in the start bench, in the line bench's pull deck and in the model fits' pump deck (`make crossings`, `build/crossings/ss_cold`) | Not found; the failing nodes are latch and clock nodes (`setin`, `ck`) and the pump's bias, where the leakage that sets a floating node is smallest at -40 C on slow models. | Not mended; on the pending list as `crossing_ss_cold`. Tried: a 100 Gohm shunt on every node lets the phgen and receiver benches converge but not the start control's; the pump deck without `noopiter` converges its first sweep and fails the next (design run `build/crossings/ss_cold/model-mended`), so that change was taken back. |
| At ff with resistors and capacitors at +15% the model fits' pulse deck failed its operating point at code 0 near the fast end, so the model and loop benches gave no figure (`build/crossings/ff_passives_high`) | The operating point of the detector and pump with the latches held; the failing node is in the bias. | Not applied; on the pending list as `crossing_ff_passives_high`. The deck alone converges there without `noopiter` or with a 100 Gohm shunt (design runs of the deck), which changes the deck at every corner and needs the fits compared at tt, ss and ff first. |
| At ss with resistors and capacitors at -15% the least overlap between the check levels fell to 4.79% against the 6% design target (`build/crossings/ss_passives_low/line`) | The band steps are capacitors: at -15% each band spans less of the delay, while the V-to-I's range stays. | Not mended; on the pending list as `crossing_ss_passives_low_guard`. |
| With the flow and its planted fault, every child of CI took 204.4 CPU minutes against 200 (CI run on a clean clone of 8d98b8c, nothing else running; 222.4 on 59aa0e3, also alone; 218.8 on 2c8553e with crossing runs sharing the cores) | The flow costs 4.1 CPU minutes and its fault 3.9, most of each in detailed routing, on top of the 197.1 of the release before; the fits run ten times and are the largest share. | Not mended; on the pending list as `ci_budget`. Tried: a sparser (30%) or denser (55%) floorplan and routing below M6 made the flow no cheaper (264 to 293 CPU seconds against 256 for the configuration kept, flow design runs `build/dev/fv-A` to `fv-C` and `flow1`, sharing the cores), and the charge deck without `noopiter` was no faster. |

## Noise pass on the line side

| Failure | Cause | Fix |
|---|---|---|
| Doubling every capacitor with the element broke the tiling at ss: bands 0 and 1 overlapped by 3.5% between the check levels (`build/dev/line-ss-lineB1`), and the fast end at ss ran 15% faster (16.69 against 19.65 ps) | The wire loads, the dummy inverter on `outb` and the tap loads do not scale with the element, so the node capacitance that the doubled current drives grew by less than two, while the bit 0 step kept its size in picoseconds. | Fixed capacitor 3.57 fF instead of twice 1.10, band capacitors 1.87, 3.65 and 6.68 fF (7% under twice the old ones): 9.1% at ss and 10.7% with every wire load doubled (`build/dev/line-ss-lineB2`, `line-ss-lineB-wire`). |
| The receiver found no operating point at ff in its block bench with each gate's enable NMOS split into two- or four-fin instances | The node between each gate's two off NMOS stacks floats with the clock and enables low, and many parallel off instances on it left every stepping method at NaN; a 100 Gohm shunt on it did not help (scratch decks `build/dev/inbuf-opff`). | One 16-fin enable NMOS in each gate. Its gate sits still while the clock runs, so it does not time the edge. |
| The jitter bench stopped at ss on a singular matrix at the receiver's `ref_b` once the gates were widened (`build/dev/jitter-ss-rxC2`) | In the receiver's noise deck the reference gate's output has no load; the warning came inside a gmin stepping that completed. | A 10 Tohm shunt on every node of that deck; the receiver spectra moved by at most 3e-10 relative. |
| Counted through the loop's transfers, the four dummy elements alone gave 130.6 fs at ss on the line before this pass, more than the 120 fs of the receiver and reference path | The dummies are line elements and carry the line's own thermal noise. | Open until the line was doubled, which halved their variance: the receiver and reference path then read 108.7 fs at ss (`build/dev/jitter-ss-split`). |
| The model bench stopped at ss on the doubled line, in the fits' pulse deck | Its operating point met a singular matrix at the pump's `Nuc5n` thermal node inside a dynamic gmin stepping that failed, and then completed by source stepping; the stricter stepping check of this pass failed any singular matrix outside a gmin stepping that completes (`build/signoff/params-ss` of a design run). | A singular matrix inside a failed gmin stepping is a hazard where a later stepping completes the same point, and still fails where none does (tests with the log of that deck). |
| A bias point of the mismatch bench on seeds 11 to 20 at ss (seed 15 at 0.608 V) passed a singular matrix at the V-to-I's `nfc5#di` during gmin stepping, and the bench stopped with no figure (the case of finding E14) | Every bias deck went straight to gmin stepping from zero (`noopiter`). | Each die's bias points start from its own or the undrawn die's nearest solution by `.nodeset` and run Newton first, with `reltol=1e-5` and `abstol=1e-12` so that a point lands within 1 uV of `vpb` from any start; a stepping that completes is logged as a hazard, and one that fails stops the bench. The spread deck keeps `noopiter`, since Newton from the undrawn start failed for two of its 25 dies at tt and the deck took 390 s instead of 45 s. |
| The mismatch bench took 26.4 CPU minutes at ss on the doubled line against 15.5 on the line before | Every instance of the doubled line takes a draw and a model evaluation. | A die's identical parallel fins in the receiver, line, phase generators and buffers run as one instance with the mean of their draws: 17.4 CPU minutes, locks within 0.5 mV, each die's worst spacing within 0.13 ps (`build/dev/mismatch-ss-merge2` against `mismatch-ss-lineB1`). With the V-to-I merged too, its weak-inversion groups lost the second-order share of their draws, eight locks moved 4.6 to 22.4 mV and two dies went to another band, so bias, V-to-I and detector keep every instance. |
| The jitter bench at ff stopped on "timestep too small" at `ck` in its kick run, with the doubled line and the wider receiver (`build/dev/jitter-ff-base`, `jitter-ff-split`) | Not found: trap, trap with `xmu=0.45` and gear all stopped at 2 ps steps, at different times. | The kick run takes steps of at most 1 ps, which runs through (`build/dev/kdbg-b`). |
| One amplifier forcing a shifted copy of `vctrl` across a resistor, first attempt: the operating point with the loop closed ended in NaN at tt and ff by every stepping method | A PMOS follower, a divider over a stack of 32 NMOS diodes, a two-stage amplifier with a 128-instance pair and an NMOS sink into diode-connected half-units on `vpb` made several high-gain nodes; at ss it met its current (70.4 to 98.9 uA from 0.175 to 0.40 V), its pole (1.18 GHz) and its supply ratio (0.161). | Not kept; the second attempt below made a single stage. |
| One amplifier, second attempt: the element current spread by 3.70, 3.04 and 2.73% at ss, tt and ff against 2%, and a clocked transient took about 20 Newton iterations a time point against under 3 for the stage in use, so no bench could afford it | A single stage (follower of 32 one-fin devices, divider, replica of 24 units on 0.625 kohm, PMOS pair of 64 instances a side with an NMOS mirror load driving `vpb`) left 57% of the spread's variance in the mirror load (2.78% alone at ss); the iteration count traces to devices with nearly zero drain-source voltage and was not resolved (`build/dev/mismatch-CORNER-vtoiB1`, `vtoi-tbss-final` of that design run). | Not kept. A different load for the amplifier or a larger voltage on the resistor is the next step. |
| The `vpb` term of the jitter estimate stayed at 326 fs at ss with the doubled line | The V-to-I's reference current reaches every share through the gate lines `pg`, `nf` and `vtap`; a capacitor on `vpb` itself (100 to 500 fF to vdd) cut the term by at most 7% (`build/dev/jitter-ss-cap200`, `jitter-ss-cap500`). | 0.5 pF on each of the three gate lines: 218 fs at ss (`build/dev/jitter-ss-half`), 212 fs with 1 pF (`jitter-ss-filt`). The stage then starts in about 46 ns at ss against 3.6 ns (87 ns with 1 pF; `vtoi-start-ss-half`, `vtoi-start-ss2`); see the next entry for the park that must cover it. |
| The filtered V-to-I's current came within 2% of its value 34.3, 45.7 and 18.0 ns after the supply at tt, ss and ff (V-to-I start bench, `build/dev/vtoi_start-CORNER`), while the logic's park of 16 `ck4` cycles lasts 26.7 ns at 2.4 GHz and 32 ns at 2.0 GHz, so the band search's first trial at 2.4 GHz (40 ns after enable) could compare a line still a few percent slow at ss | The park was sized in the plan for the bias and `vctrl` alone, before the reference filter; no transistor bench runs the start from enable through the search. | The park lasts 32 `ck4` cycles: 53.3 ns at 2.4 GHz, 16% past the start at ss, and 80 ns at 1.6 GHz; lock from reset takes 64 input cycles more (model bench in CI). |
| `tools/plots.py` stopped on the tt loop run of the CI run on a clean clone of 12c1e8e with "an edge pair lies more than half a period apart", so the lock transient could not be drawn again | The tt run deletes input pulses after its measuring window, and the plot paired every edge of the run; the plot of the release before came from a run without them. | The plot ends at the reference edge before the first missing pulse (`measure.first_gap`, with tests of a known gap, none, a period twice and half as long, and garbled edges). |
| The logic bench's frequency step at 1.6 GHz failed its own premise at ff on the new parameter sets: band 7 reaches the new period (`make logic`, `build/logic.log` of that design run) | The case steps the input from 1.6 to 2.4 GHz to take the locked band out of reach, and band 7 of the doubled line at ff reaches 416.7 ps at the top of the control range. | The step goes to 2.5 GHz, out of band 7's reach at every set; the case then loses lock in 24 cycles and relocks in 1,264 to 1,276 at tt, ss and ff (with the park of 16 logic cycles of that run). |
| The model bench at ff on the doubled line took band 6 at 2.4 GHz at code 0, G = 0.076 (29 MHz), and its transistor loop run went to 180 cycles | The pump code table is kept by band, and the doubled line moved the 2.4 GHz lock at ff from band 5 to band 6. | Band 6 takes code 1 (`tools/pump_table.py --locks --fix 1=2 7=0`): G = 0.150, 57 MHz; band 7 keeps code 0, and four of the nine lock points stay outside 35 to 70 MHz (pending row `loop_gain_least`). |
| With one pump code a band, the model's bandwidth ran from 29 MHz (tt, 1.6 GHz, band 7, code 0) to 103 MHz (ff, 1.6 GHz, band 7, code 0) | A band locks anywhere between its check levels, and the line's slope below park is two to three times that above it. | The code follows the band and the side of park that the search leaves the lock on (`tools/pump_parts.py`); `make sweep` now judges the bandwidth and the missing-pulse guard at each step. Taking the codes for dies between bands from the same tables made the logic bench fail `between_b1` at ss (lock 6 mV past the slow level, static error -13.2 ps on code 0) and `between_b3` at ff (no lock in 2000 cycles), so starts outside the guard keep the earlier band table; the logic bench then passes. 9 of the 84 steps at tt and ss and 27 of the 42 at ff stay outside 35 to 70 MHz (pending row `loop_gain_least`). |

## Pump balance at every lock point

| Failure | Cause | Fix |
|---|---|---|
| Driven by the detector with `vctrl` held, the release candidate's pump balanced from -17.2 to +17.8 ps at code 0 over the control range at ss, and ten dies drawn on the detector and pump from -51 to +192 ps (balance bench, design runs at tt and ss of the previous pass; at tt -3.3 to +11.0 ps at code 0) | The sources were set by a quarter-scale replica, whose own mismatch moved every die's balance; the complements across the dummy-side switches, gated from the other side, widened `up` at the top of the range and `dn` at the bottom by the gates' overlap; and the switches of 32 fins at 40 uA shared their channel charge with `vctrl`. | The servo compares the pump's own dummy node with `vctrl` and trims `vbp`, so the same sources and sinks balance while both face the dummy; one device type a side, the same on `vctrl` and on the dummy; sources, sinks, switches and the servo's pairs as repeated single instances. Nominal die at ss within 1.8 ps over the range, one die within 3.1 ps (`build/dev/balance-ss-h7`, earlier code weights). |
| With that pump the ten dies at ss reached -6.2 ps (seed 10) and -5.7 ps (seed 3) while the nominal die stayed within 1.2 ps (`build/dev/balance-ss-new`) | The detector: with the pump alone drawn, seed 10 moved the balance by 0.01 ps, with the detector alone by -4.8 ps (design runs at code 3 and 0.15 V). Its devices of two and three fins were whole instances, each with one 20 mV draw. | Every l=20n device of the detector is three times its first size, as single-fin instances: the ten dies' worst at ss is 3.12 ps (`build/dev/balance-ss-pfd3`), inside the 4 ps limit but not the 1.0 ps design target. The sensitivities of each device group at ss, code 2 and 0.33 V (20 mV on all of a group's fins, design runs) give a linear estimate of 0.83 ps one sigma for the die's offset, of which the two input stacks (`Nunc`, `Ndnc`) carry 0.53 ps; four times their fins again would take the estimate to about 0.6 ps. Not done in this pass. |
| The model fits' pump deck found no operating point at ff with `up` or `dn` held, then at the slow pull's upper point | The pump's servo balances its sources and sinks on the dummy node; with one side held on `vctrl`, the dummy carries the other side alone and the servo runs `vbp` to a rail. | The deck holds `vbp` at its idle level at mid-range while a side is held, and through the pulls; its DC currents are only logged, the model's currents come from the charge per compare. |
| The model fits stopped at tt and ss on "window not bracketed" (in up to 34.98 ps, out from 39.05 ps at tt) | The detector at three times its size gives an aligned pulse of 19.6, 26.1 and 15.4 ps at tt, ss and ff (block bench) against 24.5, 33.0 and 18.9 ps, while the lock detector's window stayed at 34.3, 47.1 and 25.7 ps, so the window's edge lay past the skews of the timing deck. | The timing deck's skews reach 23.5 ps on each side (21 skews against 17). Two retunes of the lock detector were tried and not kept: six delay stages put the window 2.8 ps over the pulse at tt (`build/dev/lockdet-tt` of that run), and six stages with 0.3 fF trims lost 20 ps pulses at ss (`inwin_stuck` 2). Open: with both pulses present the window now reads a lock up to about 12, 17 and 8 ps off at tt, ss and ff. |
| With that window the logic bench's die beyond band 1's reach at ss (3% past its slow end) locked at the end of the control range instead of setting no band | The window lay 22 ps over the detector's aligned pulse at ss (model fit, 48.9 against 26.7 ps), wider than the error of a lock pinned 3% short of the period. | Six delay stages with 0.15 fF trims: the fits read the window 7.0, 11.8 and 3.4 ps over the pulse at tt, ss and ff; `make logic` passes every case, `beyond_range_b1` at ss included (no band after 375 logic cycles); block bench at tt, ss and ff in `doc/blocks/lockdet.md`. 0.2 fF lost 20 ps pulses at ss again (`inwin_stuck` 2). The margin at ff, 3.4 ps, is the smallest, against a worst static error of 2.55 ps at ff (balance bench). |
| The balance bench stopped at ff on the nominal die at code 0 and 0.585 V: no operating point from zero (noopiter), and in the retry with Newton's own iterations first a singular matrix at `n.xcp.nuc5n#t` and `xcp.upd` | In the retry, Newton's direct iteration met the singular matrix and ngspice went on to gmin stepping, which completed; the log reader failed any singular matrix outside a gmin stepping. | The reader takes a singular matrix of Newton's own iterations as a reported hazard where a stepping after it completes the point, and still fails one with no completed stepping after it, or inside a source stepping (tests in `tests/test_spicedata.py`); the ff run then gives 2.55 ps worst (`make balance CORNER=ff`). |
| The mismatch bench at ss stopped on "seed 1: its own lock lies -2.04 ps from zero error, past the 2 ps that the sensitivities correct" (`make mismatch CORNER=ss`) | The own-lock step reused the 2 ps within which a line level is corrected to zero error, while the dies' balances reach about 2 ps at ss. | The own lock moves a die by its sensitivities over at most the static error row's 4 ps: the phases follow the line's whole delay (the wrap moves by -7/8 of the error), and the elements' slopes differ by about 10%, so a spacing is out by about 0.05 ps at 4 ps (tests of both signs and of a die past 4 ps); at ss the worst spacing is then 3.52 ps at seed 1 (`build/dev/mismatch-ss-own`). |
| The loop bench's design runs at 1.6 GHz at ss and ff stopped on "an edge pair lies more than half a period apart" | At release the line was faster than the period, so the first feedback edge after release belonged to the reference edge before it and paired with the next one. | A feedback edge more than half a period before the first reference edge after release is dropped (`loop_bench.phase_errors`, with tests of a dropped edge in both signs and of a missing edge that still fails). |
| The balance bench stopped at ff on its straight-line check, the charges missing a line by 0.11 of a step at code 1 and 0.39 V | The pump's charge per picosecond of skew is 102 uA where `up` is the longer pulse and 75 uA where `dn` is (2.5 ps steps), a kink at the balance itself; the detector at its first size gives the same kink (97 and 75 uA). | The bench reads the zero between the two compares that straddle it and requires the charge per skew of every step within a factor of two; the skews are 2.5 ps apart. |
| The mismatch bench's own-lock step called a function that the pump code by side of park had removed, so it would have stopped in CI | The merge of the code tables changed the balance bench's reader and not its caller. | The pump code of a die's lock comes from its band and its `vctrl` against the park and slow levels (`balance.lock_code`, with tests). |
| A pump current proportional to the element current, the usual way to make G follow the line's slope, would spread the bandwidth from 22 to 94 MHz over the corners (model analysis on the committed parameter sets) | The line's delay is t0 + q/I, so its slope per volt goes as I'/I, and a pump current following I leaves G as I'/I times I/I0. | Not used; the code weights were searched instead. |
| With code weights of 16, 26, 32 and 42 units the model's bandwidth lies inside 35 to 70 MHz at 42, 41 and 25 of the 42 steps from 1.6 to 2.4 GHz at tt, ss and ff on the new pump's fits (`tools/pump_parts.py`), against 124 of 126 predicted on the earlier fits with the currents scaled | The transistor pump delivers 15 to 30% more charge per picosecond of skew than its DC currents; and at ff band 7 below park serves 1.6 to 2.16 GHz, over which code 0 gives 80 down to 30 MHz, a ratio that no code of one table cell holds. | Open (`loop_gain_least`): a search trial between the slow level and park, to tell the two halves of a band below park apart, is the next step. With the lock detector's new window the sweep on the remade parameter sets gives 42, 41 and 24 of 42 (`make sweep`, model, `build/sweep.log`), and on the sets whose balance comes from a train of equal compares 42, 40 and 24. |
| The detector and start timing deck, made a plain deck whose sources read edge tables, could not keep a source's last level after its last edge | An XSPICE file source does not hold its last level past the end of its table. | Each edge table ends with a line that holds the level at 1 s, far past any run. |
| The CI run on a clean clone of 8f2cb6d ended SIGNOFF FAIL: the jitter bench's pump noise deck found no operating point at tt and ff, the mismatch bench's pull levels found none at ff after 921 s, and the planted start-control fault went uncounted | With both pump currents held on `vctrl` nothing drove the pump's dummy node at DC. The mismatch bench ran the pulls on the unmerged nominal netlist, whose 16-instance pump at ff failed every stepping, while the line bench's identical deck on the merged netlist converged in 9 s. The faulted copy's start bench at ff stopped at 23.6 ps (timestep too small) with the detector at three times its size. | 1 Gohm from the dummy node to `vctrl` in the noise deck (its noise current about a millionth of the pump's); the mismatch bench's pulls run on the merged nominal netlist, the same circuit (test of the merge). The start bench's convergence under the fault at ff is open (pending row for the fault). |
| With the detector at three times its size the mismatch bench at ff stopped on its nominal line's first level in band 6, the transient finding no step at 0.578 ns (timestep too small at `ck`; CI run on a clean clone of 796500c, `build/dev/mismatch-ff`) | In that deck the detector's outputs drove nothing: the same deck without the detector ran to its end, and so did it with Gear integration, with `gmin` at 1e-10 or with steps of at most 0.5 ps (scratch copies of the level deck). The collapse came as `dn` rose and reset the detector, its outputs loaded by wire alone. | Each detector output carries the pump's switch gates, 0.4 fF as in the start bench; the level deck then runs to its end at ff. |
| The planted start-control fault's start bench at ff stopped at 23.6 ps of its first trial (timestep too small at `vpb#branch`), so the fault went uncounted there (CI runs on clean clones of 8f2cb6d and 796500c) | `vpb` was held by an ideal source, so the current through it, the element gates' alone, had nothing to define it: the step collapsed on that branch while every node stayed within picovolts of the last point, with trap and with Gear; `gmin` at 1e-10 stopped at 244 ps and steps of at most 0.5 ps at 16.5 ps (scratch copies of the faulted deck). | `vpb` comes through 400 ohm, the V-to-I follower's output (60 fins at some 70 uA beside its 1.5 kohm); the faulted copy's start bench at ff then runs every trial and reads 8 wrong compares (design run `signoff sim ... start --corner ff` on a patched copy). The product's own start bench was not run at ff with that change, and see the entry below. |
| The model's static phase error lay 0.56, 0.89 and 0.21 ps from the transistors' at tt, ss and ff at 2.4 GHz, and 0.83 and 1.03 ps at 1.6 GHz at ss and ff (pending row `model_static_error_agreement`) | A compare's charge depends on the compare before it, and the fits' charge deck stepped its skews by 10 ps within one run. At ss, code 3 and 0.3745 V (the ss loop's lock point) the stepped run put the balance at -0.38 ps, the balance bench's 2.5 ps steps at -1.01 ps, and trains of equal compares, as in lock, at -1.10 ps; the transistor loop there locks at -1.16 ps (design runs `build/dev/pinscheck-ss`). From the operating point the second and third compare of a train agree within 0.0001 fC at 0 ps, but after a 10 ps step about 0.45 of the change is still missing one compare later, so each skew run twice in a row within one run read 0.13 fC at 0 ps against the train's 0.17 fC. The share of the line's ends, the first suspect, is under 0.03 ps at ss (balance bench). | The fits take the balance from a train of three equal compares at zero skew, each from its own operating point, and the gain from the stepped run (next entry). The balance bench and the mismatch bench's own locks keep their 2.5 ps steps, whose bias of about 0.1 ps is left in their figures. |
| Fitted from trains of equal compares at every skew, the model's static error came within 0.12 ps of the transistors' at every corner, but it settled 14.7, 10.8 and 23.3% off them at tt, ss and ff, past the row `model_agreement`'s 20% at ff (CI run on a clean clone of f47f2bb, SIGNOFF FAIL) | While the loop settles the skew moves from compare to compare, so the charge of each compare carries the step from the one before it, which the stepped run of the fits measures and the trains do not; at ff the trains gave currents about 5% lower at mid-range than the stepped run. | The gain from the stepped run and the balance from a train at zero skew: the model then settles 10.6, 19.4 and 16.3% off, with static errors 0.12, 0.04 and 0.11 ps from the transistors', against the same CI run's transistor runs (model runs from their first compares). |
| In the same CI run the product's start bench at ff stopped in its first trial at 1.18 ns (timestep too small), so `start_compare` gave no value there and the start-control fault could catch nothing | The change of `vpb` to 400 ohm was run on the faulted copy at ff alone. | Gear integration in the start bench: it runs the product (no wrong compare) and the faulted copy (8 wrong compares) at ff to their end at trap's cost; trap with steps of at most 1 ps also ran both but took 1.7 times as long, and a 20 fF load on `vpb` did not help the product (scratch copies of the deck). |

## Loop gain in lock and CI on a clean machine

| Failure | Cause | Fix |
|---|---|---|
| On a clean clone with an empty HOME and a PATH of system directories only, CI ended in SIGNOFF FAIL: the loop bench at ff stopped on "ff.sv is not the set that ff.inputs.json gives", and the model bench printed `committed_set_current = 0` at ff, which no row judged | `python3` was the system's 3.13 and pip took the newest numpy that suits it. The fit gave the shape band's quadratic term, which is zero by construction, as -1.94e-14 ps against the committed -1.62e-14, and the sets were compared to seven digits. | Every Python package pinned to one version (`requirements.txt`; the plots' packages in `requirements-plots.txt`). The committed and fresh sets are compared parameter by parameter within 1e-4, or within 1e-6 of each parameter's largest magnitude, so a zero term in float noise agrees and a moved delay or current does not. `committed_set_current` is a row at every corner. Under 3.13 and 3.11, numpy 2.4.6 fits the committed block figures to the committed sets digit for digit at tt, ss and ff. |
| The transistor loop's tail ran 1.4 to 1.6 times as fast as the model's at tt and ss and 0.74 times as fast at ff (time constants 4.61, 6.23 and 10.85 cycles against 6.84, 9.33 and 7.85, CI run on a clean clone of 6435df0) | Not the pump's charge near balance alone. Trains of equal compares at the pins within 2 ps of balance read 0.154, 0.152 and 0.11 fC/ps at tt, ss and ff at the 2.4 GHz lock points, against 0.153, 0.139 and 0.109 fC/ps over the fits' steps of 10 ps, so only at ss is the gain near balance higher, by 9% (design runs `build/dev/exp-CORNER-c*`). With `vctrl` forced through 1 ohm at the ss lock point, steps of +4 and -8 mV moved the error by 0.30 and 0.28 ps/mV, the line's slope that the fit gives (0.28 ps/mV), and the pump delivered 0.155 fC/ps there (`build/dev/exp-force-ss`). Together these give G = 0.11 at ss, while the tail read 0.148. With `vctrl` held at the lock point from the bias point, the error drifted by -0.6 ps over 25 ns and was still moving (`build/dev/exp-drift-ss`): when the line and the pump start to switch at release, `vbn` falls by 2.5 mV, the V-to-I's filtered reference moves by about 1 mV, and both relax over tens of nanoseconds. The loop bench started off lock at release, so its tail carried that drift, which sped the approach from above at ss. | The fits add the gain near balance (next entry), and the loop bench starts at the model's lock, runs 60 cycles in lock, and then steps the line 20 ps slower by one pulse of charge into `vctrl`, so the drift has relaxed before the step. |
| The model's loop gain near balance was the stepped gain of compares 10 ps apart | The fits took the gain from the steps at -10 and +10 ps alone. | The fits' pulse deck opens with a train at -2 ps, and its last compare against the train at zero skew gives the small-signal charge per second of skew at every code and grid point. The model's pump takes it within 3 ps of balance and the stepped currents beyond, and the loop gain of the fit, the sweep, the code table and the jitter bench take it. The model's G at the 2.4 GHz lock points went from 0.128, 0.096 and 0.116 to 0.130, 0.106 and 0.121 at tt, ss and ff (model benches of `make params`). |
| Stepped after 60 cycles in lock, the transistor loop's tail came within 16, 15 and 5% of the model's at tt, ss and ff (5.71 against 6.64, 7.11 against 8.19 and 7.61 against 7.22 cycles, design runs `build/dev/preroll-CORNER` read from the first full compare after the step), while the runs' own reading, with the model run from the first compare after the step, gave settling times of 10.57 against 6.42 ns at tt, 18.90 against 13.78 ns at ss and 9.98 against 6.46 ns at ff | The first compare after the step carries only part of it: the line holds an edge in flight when `vctrl` steps, so the compare after the step read +2.25 ps at tt and +0.33 ps at ss, and the model, run from that compare's error, started from almost no step. | The step response starts at the compare furthest from the lock offset among the first three after the step (`loop_bench.step_start`, with tests of either sign and of a later peak). At tt the line's slope in the loop near lock stays 0.34 to 0.35 ps/mV against the fit's 0.30 at band 3 and 0.384 V, at the knee of the V-to-I's steered share, which the 16% that remains reflects. |
| With the gain near balance the model's bandwidth at ff and 1.6 GHz rose from 80 to 90 MHz, and `make sweep` held 35 to 70 MHz at 42, 42 and 20 of the 42 steps at tt, ss and ff (`build/sweep-near.log`); the transistor loop at ff and 1.6 GHz runs at 124 MHz (design run `build/dev/loop-ff-1g6`) | Band 7 below park at ff serves 1.6 to 2.16 GHz on code 0, the lowest code, over which its gain falls 2.5-fold; the higher gain near balance moves that whole span up. | The code table made again from the corrected sets (`tools/pump_parts.py`: code 1 for bands 0 to 3 below park), which brought ss inside at every step; ff stays open (`loop_gain_least`), with a search trial between the slow level and park, or a code 0 below 47 uA, as the next step. |
