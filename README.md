# fathom-beam-mixer

fathom-beam-mixer is one antenna slice of a four-antenna 2.4 GHz receiver in IHP SG13G2.
It downconverts the antenna's signal to a 40 MHz IF in four harmonic-rejection Gilbert mixers, one for each beam.
Each mixer takes three neighbouring phases of an eight-phase LO, so its LO tap is also the phase shift of that antenna in that beam.
The IF currents of four slices add on four shared beam buses and form four orthogonal beams at u = -0.75, -0.25, +0.25 and +0.75, so a strong interferer is caught in one beam before it reaches the ADCs.
The supply is 3.0 to 3.6 V and the temperature range -40 to 85 C.

```
 LO0..LO7 (CML, high level VCC) ----------------------------------+
                                                                   |  taps per slice (tap table)
 RFP,RFN --[rf_term]--+--[mixer 1: A 5 | B 7 | C 5 units]-- IF1 --+-> bus 1 --[bus_load]
   50 ohm   ctap      +--[mixer 2]------------------------- IF2 ----> bus 2 --[bus_load]
   divider            +--[mixer 3]------------------------- IF3 ----> bus 3 --[bus_load]
                      +--[mixer 4]------------------------- IF4 ----> bus 4 --[bus_load]
 IREF --[bias]-- VBT (unit tails, DACs), VLOB (switch bases)      each bus takes one mixer of every slice
 T<m>A<4:0>, T<m>C<4:0> --[trim_dac]-- tails of subcells A and C of mixer m
```

## Results

mixer_core is drawn (Magic Tcl, KLayout DRC, netgen LVS), and every bench of the sign-off simulates its extracted layout; the other blocks are xschem schematics with the kit's estimated wire loads.
Run L is the whole `.ci/run` of commit 8cd8afc, pinned to two cores in a fresh clone with an empty HOME (`taskset -c 0,1 bash .ci/run`, on 2026-12-21); both configurations ended SIGNOFF PASS.
It printed every figure of run J (the same run of commit d6570c9) to the last digit except the pre-trim rows, which now come from transistors, so the rows below cite run J where the figure is the same and run L for the pre-trim rows.
Every transient of both runs drives the LO from tanh-limited sines with the 30 ps edges' slope, which replaced the trapezoid driver of the earlier runs; the records marked trapezoid driver ran on it, and the results document gives every bench at tt on both drivers (run source_study).
Run L took 134 CPU-minutes and 69.6 minutes on two cores, within the budget of 150 CPU-minutes and 100 minutes; run M, the same commit on all eight cores, printed the same figures and took 141 CPU-minutes and 19.9 minutes.
Run N, the same pinned run of the documents' commit eb77099, printed the same figures in 145 CPU-minutes and 76.4 minutes, so the CPU budget holds with 5 CPU-minutes to spare.
The results document names each run and gives every corner.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Conversion gain, terminated input to a loaded beam bus | at least 0 dB | +2.99 dB | +1.53 dB (fast_hot) | array, run J, extracted core |
| Beam 1 null, interferer at u = -0.25, no mismatch (sign-off) | at least 20 dB | 105.4 dB | 96.1 dB (slow_cold) | array, run J, extracted core |
| Beam 1 null with the kit's mismatch, two draws | stretch 30 dB | 50.2 and 47.8 dB | tt only | `make beams` on commit 2c11980 (run beams_ext), extracted core with every unit device, tanh LO driver |
| Cross-talk between beams with the kit's mismatch, worst of the four beams, two draws | record | 40.9 dB (sample 1, beam 3 for a wave from beam 1's direction) | tt only | `make beams` on commit 2c11980 (run beams_ext), extracted core with every unit device, tanh LO driver |
| Shallowest beam null of the model array, every slice on slice0's cards, two seeds | record | 64.6 and 60.9 dB | 60.6 dB (fast_hot, seed 2) | `make model-beams` on commit a7639a2 (run model_beams2), model from the extracted core, trapezoid driver |
| Interferer in beam 1's null that takes 1 dB off the wanted, -30 dBm an antenna | record | -7.49 dBm (seed 1) | tt only | `make desens` on commit 165bbb8 (run desens3), model from the extracted core, trapezoid driver; one slice at that level drops 1.09 dB on transistors and 0.98 dB on the model (seed 2: -7.31 dBm, 1.14 and 0.98 dB) |
| Input P1dB of one slice (lower bound, interpolated between -9 and -3 dBm) | at least -12 dBm | -6.11 dBm | -7.17 dBm (slow_cold) | p1db, run J, extracted core |
| DSB noise figure at a beam output of four slices (estimate from .noise, switches frozen in each LO state) | at most 17 dB | 11.52 dB | typical only | noise, run J, extracted core |
| Supply current of one slice, 3.3 V, 27 C, every DAC at full code | at most 22 mA | 21.30 mA | 21.34 mA (ss) | idle, run J, extracted core |
| Highest HBT Vce, 3.6 V, 85 C | at most 1.4 V | 1.107 V | 1.119 V (ff) | stress, run J, extracted core |
| Highest HBT Vcb, 3.6 V, 85 C | at most 3.8 V | 0.391 V | 0.463 V (ff) | stress, run J, extracted core |
| Highest reverse HBT Veb, 3.6 V, 85 C | at most 1.0 V | -0.298 V (none reversed) | -0.290 V (ff) | stress, run J, extracted core |
| Bias loop phase margin, DAC codes 0 and 31 | at least 45 deg | 58.1 deg | 51.8 deg (fast_hot) | bias_loop, run J, extracted core |
| HR3 after trim, worst of four mixers, two mismatch seeds | at least 40 dBc (stretch 50) | 65.9, 65.4 dBc | 58.4 dBc (slow_cold, seed 1) | trim, run J, transistors at the held codes, extracted core |
| HR5 after trim, same runs | at least 40 dBc | 55.2, 55.5 dBc | 54.4 dBc (slow_cold, seeds 1 and 2) | trim, run J, transistors at the held codes, extracted core |
| HR3 before trim, mid-code, two seeds | printed | 47.4, 52.2 dBc | 45.8 dBc (slow_cold, seed 1) | trim, run L, transistors at mid-code, 27 C, 3.3 V, extracted core |
| HR5 before trim, mid-code, two seeds | printed | 51.7, 55.5 dBc | 50.0 dBc (slow_cold, seed 1) | trim, run L, transistors at mid-code, 27 C, 3.3 V, extracted core |
| Held trim codes, both DACs of every mixer, two seeds, every corner | inside 0 to 31 | 10 to 22 | 9 to 23 | trim, run J, extracted core |
| Model conversion gain against the transistors | within 0.5 dB | 0.099 dB | 0.115 dB (fast_hot) | model, run J, model against transistors |
| HR3 and HR5 at mid-code with no mismatch | record: 60 dBc at tt, 55 dBc at the extremes | 72.9, 75.5 dBc (run source_study, tanh driver) | 56.8 dBc HR3 (fast_hot, trapezoid driver) | `make source-study` on commit b366d85 at tt; `make trim-nominal` on commit b733cd4 (run trim_nominal, trapezoid driver) at the extremes, extracted core |
| Conversion gain of one mixer with the extracted core, referred to a loaded bus (mixer_core configuration) | at least 0 dB | +2.99 dB | +1.55 dB (fast_hot) | core, run J, extracted core |
| Area of the drawn mixer_core | reported | 58,336 um2 | | run J, drawn layout |

The sign-off's array carries no mismatch, so its null measures only the simulator; the record with the kit's mismatch is the one to quote for the IP.
The rows that are not met or not built stand in signoff/pending with their reasons.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, xschem, Magic, KLayout, OpenVAF (which compiles the Verilog-A mixer model), Python 3 with numpy and scipy, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up, each building what it needs first:

| Command | What it does |
|---|---|
| `make array` | the main job: beam 1 on four slices at typical, main lobe and null direction side by side, printing the four beams' outputs of both runs |
| `make test` | netlists every schematic, writes the slices and model slices from the tap table, draws and extracts mixer_core, compiles the mixer model, and runs the tests |

`make check-codemap` runs the model's DAC code-map check alone at typical (the own test of the planted fault dac_gates_crossed). `make signoff` runs the sign-off of the slice (`signoff run signoff/mixer_core.toml` judges the drawn core alone, and CI runs both).
The records of the results document are make targets outside CI: `make sweeps` (bias supply sweeps and DAC reach), `make trim-nominal` (HR3 and HR5 at mid-code and the HR3 null codes with no mismatch at every corner), `make trim-slope` (the HR3 step per code in switching operation, which the trim bench reads from records/trim_steps.csv), `make beams` (the four beams with the kit's mismatch), `make beams-op` (the operating point of every draw and direction of `make beams`), `make crossed` (each block's shortest bench at the crossed corners), `make step-study` (the time-step ceiling), `make model-beams` (the beam patterns of the model array at every corner and seed), `make desens` (beam 1's desensitisation by an interferer in its null, on the model array, with one slice's check on transistors), `make trim-sweep` (HR3 and HR5 of the model against each outer code, with transistor checks at three codes), `make trim-skew` (the trim with one LO phase 1 ps late: the model fitted without the skew and run with it against the transistors, and HR3 after the trim against before it), `make source-study` (every sign-off bench at typical on the tanh-limited LO driver and on the trapezoid driver it replaced) and `make search-compare` (the neighbour-grid search on the search set of every trim folder of a sign-off run, against the codes that the plane search held).
The benches force and probe nets inside mixer_core by their extracted names; for a `--schematic` run, write the slices for the schematic first with `make slices VIEW=schematic`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells: rf_term, bias, trim_dac, offset_sink, mixer_unit, mixer_quad, bus_load |
| spice/ | mixer_core, mixer, the slice and model slice templates and the array |
| model/ | the Verilog-A mixer model (mixer model document) |
| beammixer/ | the LO tap tool, which writes the four slices, and the bench measurements |
| benches/ | ngspice decks and the slice, array and model fixtures |
| layout/ | the Magic Tcl script that draws mixer_core and the KLayout steps beside it |
| records/ | the records configuration (crossed corners, beams with mismatch, settling, time-step, trim-step and model records), the trim bench's step table, written by `make trim-slope`, the trapezoid driver's table that `make source-study` reads, and the model's tt beam patterns, written by `make model-beams` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds the inputs that the project writes itself |
| doc/ | datasheet, results, design review and design notes, and the scripts that draw their figures (plots.py, diagram.py, beam_patterns.py) |
