# Phase generator (dactap_phgen)

The phase generator builds one sampling phase from two rising edges of the line. A rising edge on `set` raises `ph`, and a rising edge on `rst` lowers it. Falling edges on either input have no effect, so the random difference between an element's rise and fall delays never reaches the duty cycle.

## Design

Each input passes an inverter of one nmos and one pmos fin in each of two instances, identical on both sides. This input stage crosses its threshold on the slow current-limited ramp of a tap (about 15 mV/ps at tt), so its threshold draws set most of the spread of the phase edge. A tap may drive at most two instances of each input device, and the dummy inverter on `outb` of `dactap_mcbl` carries the same gate fins (4 nmos and 4 pmos for the two inputs of an even tap).

A second stage turns the edge into a pulse whose length is set by a slow inverter with 2 fF on its output (about 43 ps at tt, 66 to 72 ps at ss and 25 to 27 ps at ff, measured on the first cut with the same window). The `set` pulse is active low and gates a pmos driver of 8 fins from vdd to `ph`. The `rst` pulse is active high and gates an nmos driver of 8 fins from `ph` to vss. Each device that switches on to make an edge after the input stage is split into four instances, so that its draws average. The window-gated devices in the two stacks (`Nnsb`, `Npra`) are already on when the edge arrives and stay single instances of 4 fins, because a draw on either moves the edge by less than 0.1 ps. A weak keeper of long devices holds `ph` between pulses.

The `set` path has one inversion more than the `rst` path, because its edge must raise `ph`. A dummy inverter on the reset pulse node (4 nmos and 5 pmos fins, output left open) makes up that stage. Its gate load slows the reset pulse by as much as the set path's extra inverter at every corner. Its own draws move the reset edge by about 0.1 ps, because they change only its gate charge. Only the two pulse-gated drivers and the keeper touch `ph`, so an input that falls while the other input rises neither loads nor kicks the output.

## Ports

| Port | Direction | Function | Load presented |
|---|---|---|---|
| set | input | Rising edge raises `ph` (tap 2k+2) | 4 gate fins (2 nmos, 2 pmos, two instances each) |
| rst | input | Rising edge lowers `ph` (tap 2k+10) | 4 gate fins (2 nmos, 2 pmos, two instances each) |
| ph | output | Phase, full swing | drives a tapbuf input of 12 fins |
| vdd, vss | supply | | |

The block contains 45 transistors, two capacitors of `{2f*cfac}` and a `cwire` load on each of its 12 internal and output nets. Each even tap now carries 8 gate fins of phase generator inputs instead of 4, and the MCBL dummy grew from 2 to 4 fins of each type to match. The heavier taps move the nominal lock at 2.4 GHz and tt from 0.372 to 0.399 V of `vctrl` (band 2), which raises the element current.

## Operation

`ph` is undefined after power-up and takes its state at the first input edge. The pulses must end before the opposite input rises, which holds for any edge spacing above about 75 ps at ss. Both inputs can stay high or low for any length of time, because each pulse ends on its own.

## Testbench

The testbench `benches/blocks/phgen_tb.sp` shapes `set` and `rst` with two `dactap_mcbl` elements in band 1 with an ideal `vpb` of 0.12 V. Each element is driven by a pulse source with 20 ps edges through 150 ohm, and `rst` is delayed by half a period. Each tap carries the next element's input (16 nmos fins), a second phase generator input (two nmos and two pmos fins) and `cwire`. `ph` drives a tapbuf input stage (6 nmos and 6 pmos fins) with 3 fF on its output. The deck runs six cases: 2.4 and 1.6 GHz with a 50% input, and each frequency again with the input duty at 40% and 60%. It measures the fourth cycle at vdd/2 crossings. Power is the mean current of the block's own supply over that cycle, times vdd.

Run it with `make block-phgen` (tt), or at another corner with:

```
python3 tools/simrun.py benches/blocks/phgen_tb.sp --dir build/dev/phgen-ss --corner ss --cells dactap_mcbl,dactap_phgen
```

Give every corner its own folder, because a run writes its header into the folder. The run takes about 60 s of CPU time. The deck exits with an error when a transient stops early or when a cycle lacks a crossing.

## Results

The figures come from the transistor schematic on this testbench, one run at each corner (`make block-phgen` at tt, the `simrun.py` command above at ss and ff). `duty_shift_pct` is the largest move of the duty when the input duty goes from 50% to 40% or 60%.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_set_ps_2g4 (ps) | 17.76 | 23.68 | 13.38 |
| delay_rst_ps_2g4 (ps) | 18.30 | 24.30 | 13.96 |
| duty_pct_2g4 (%) | 50.131 | 50.150 | 50.141 |
| delay_set_ps_1g6 (ps) | 17.76 | 23.67 | 13.38 |
| delay_rst_ps_1g6 (ps) | 18.31 | 24.30 | 13.96 |
| duty_pct_1g6 (%) | 50.088 | 50.101 | 50.094 |
| duty_pct_2g4_in40 (%) | 50.136 | 50.160 | 50.141 |
| duty_pct_2g4_in60 (%) | 50.135 | 50.152 | 50.141 |
| duty_shift_pct_2g4 (%) | 0.005 | 0.010 | 0.001 |
| duty_shift_pct_1g6 (%) | 0.003 | 0.005 | 0.001 |
| power_uw (uW, 2.4 GHz) | 14.9 | 13.9 | 17.1 |
| set_rise_ps_2g4 (ps, 10 to 90%) | 39.6 | 55.1 | 29.0 |

The targets are a duty of 50 +- 0.5% at both frequencies, set and reset delays matched within 1 ps, a duty shift of at most 0.2% and at most 30 uW at 2.4 GHz. Every figure meets them at all three corners. The reset delay exceeds the set delay by 0.54 to 0.62 ps at every corner, because the dummy was sized on the line's own load (tapbuf and sampler), where set and reset match within 0.05 ps at tt. The testbench's lighter `ph` load leaves that constant offset.

## Mismatch

The mismatch bench draws 20 mV sigma of `delvtrand` on every device instance of the phase generators alone, with the rest of the line undrawn, and finds lock in each seed at 2.4 GHz. The figures come from the transistor schematic at tt:

```
build/venv/bin/python benches/dactap_bench.py mismatch --dev tt --classes 10 --only phgen,tapbuf --tag=-pg10b
```

The first cut's figures come from the same command (`--classes 3` and `--classes 10`) on the first cut's netlists. The 3-seed figures of this design are the worst of seeds 1 to 3 of the ten-seed run, which are the same runs.

| Figure | First cut, 3 seeds | First cut, 10 seeds | This design, 3 seeds | This design, 10 seeds |
|---|---|---|---|---|
| phgen_spacing_error_ps | 2.752 | 4.599 | 2.754 | 3.899 |
| phgen_duty_error_pct | 0.945 | 1.180 | 0.596 | 0.861 |

The draws are new for every resized device, so the seeds of the two designs are not the same samples. A per-device sensitivity run (one device at a time shifted by 20 mV, tap to sampler input, at tt) gives a sigma of the rising edge of 1.33 ps for the first cut and 0.86 ps for this design. Of the 0.86 ps, the two input nmos instances give 0.82 ps, because on the tap's ramp a draw on either one moves the edge by about 0.58 ps. With two instances a device the input stage does not go lower. Input inverters of 1 to 4 nmos fins and 1 to 3 pmos fins an instance all gave 0.82 to 0.86 ps, because a lower or a centred threshold only trades the nmos share against the pmos share. With four instances the input stage alone would give about 0.57 ps, and with eight about 0.47 ps, at 8 and 16 gate fins an input. A phase generator class under 1 ps over ten seeds needs a rising-edge sigma near 0.25 ps, which no input of a few instances on this ramp reaches.

Each seed's lock also carries the line's own offset of the wrap spacing, about -0.78 ps at tt with this design. It was -0.56 ps with the first cut's single-fin inputs, and -0.67 ps with only the nmos split. The offset grows with the gate load of the phase generators on the even taps, which `t0` and `refd` do not carry. In a scratch copy of the nominal deck, a dummy of two phase generator inputs on both `t0` and `refd` brought the wrap offset to -0.23 ps and every spacing within 0.23 ps. The same dummy on `t0` alone overshot to +0.69 ps, so the two nets must carry it together. That change belongs to `dactap_vcdl` and was not made here.

With every class drawn (receiver, bias, V-to-I, line, phase generators, buffers, PFD inputs and samplers), the worst over the nine seeds that lock is 5.08 ps of spacing error (seed 1, wrap) and 1.25% of duty error (seed 4) at tt, from the transistor schematic. The bench command (`benches/dactap_bench.py mismatch --dev tt --tag=-pgfull`) stops at seed 1, because the draws of bias and V-to-I move `vpb` by -51 mV there and the lock falls outside the seed's bracket. The figures therefore come from a scratch driver that calls the bench's own functions and moves a failed seed's bracket by a secant step. Seed 2 never locks, because its draws move `vpb` by +79 mV, which `vctrl` cannot take back even at 1 V. With the first cut's lighter taps the same draws would need about 0.66 V (from the bias point alone), also above the control range. Seed 9 locks at 0.66 V, above the control range.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| `ph` never rose in the first cut | The window inverter ended the pull-up after about 10 ps, before `ph` crossed, and the keeper pulled it back. | The window nodes got 2 fF each, which stretches the pulse past the crossing. |
| With a 60% input, `rst` left `ph` at 0.3 V | The reset pulse was too short for the load, which included the set stack's internal node through its conducting upper device. | Longer windows, stronger stacks and a weaker keeper (80 nm devices). |
| Duty moved by 0.23 to 0.4% between 40%, 50% and 60% inputs | In the series-stack version an input device next to `ph` stayed on while its input was high, so the other edge had to charge an extra internal node, and the falling input kicked `ph` through that device. | Each side now builds a pulse in a NAND or NOR and drives `ph` with one pulse-gated device, which is off outside its own pulse. |
| The phase generator's spacing error stayed near 3 ps under draws | The single input devices sit on the tap's slow ramp, so each full draw moved the edge by 1.2 ps. | Two instances of each input device and four of each later edge device. The input stage still sets the spread (see Mismatch). |
| After the split, reset ran 3.3 ps ahead of set (about +0.8% of duty) | The four-instance reset stack was much faster than the first cut's single-fin stack. | A 0.5 fF capacitor on the reset pulse node, replaced as in the next row. |
| With that capacitor, reset ran 1.9 ps behind set at ss and 0.1 ps ahead at ff on the testbench | The capacitor scales with `cfac` and loads a pmos stack, so the reset stage changed speed over the corners unlike the set path's inverter. | A dummy inverter of 4 nmos and 5 pmos fins on the reset pulse node. The offset now stays within 0.54 to 0.62 ps at all corners. |

## Not run

The testbench ran once at each of tt, ss and ff. The mismatch figures are at tt only, and the per-device sensitivity figures come from a scratch deck, not from a project bench. That deck has a chain of six line elements for each input, tapped after the fourth, at a fixed `vpb` of 0.076 V, with the tapbuf and a sampler on `ph`. The pulse lengths and the minimum edge spacing under Operation are the first cut's figures and were not measured again. No mismatch run at ss or ff, no crossing of corners and no check of the keeper against leakage with stopped clocks was made.
