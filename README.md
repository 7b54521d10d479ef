# prawakesigma

prawakesigma is a second-order continuous-time delta-sigma modulator with a 3-level quantizer, built as a hard macro on IHP SG13G2 with sg13_lv devices. It digitises one demodulated Doppler channel of 1 MHz bandwidth from a 64 MHz clock for a wearable ultrasound patch, sleeps in power-down between pulse bursts and wakes in a defined time. Full scale is the 0.5 V differential peak of the bench reference, and the input comes from a 1 kOhm source.

## 1 Design

The loop filter uses active-passive integration. An active-RC integrator on a two-stage Miller OTA with resistive common-mode feedback drives a passive RC integrator, whose node p feeds two StrongARM comparators with thresholds at plus and minus 11 mV. Each comparator output is retimed on a delayed clock, so the DAC edges come a fixed time after the sampling edge, and drives one unit of DAC1, whose switch gates also drive the switches of the same unit of DAC2. The retiming latch's output driver is sized so that a rising and a falling decision switch both DACs within about 10 ps of each other at the four corners on the schematic, which keeps the NRZ DACs nearly free of inter-symbol error. DAC1 is an NRZ tri-level resistive DAC into the virtual ground, and DAC2 is a weak switched-resistor DAC into p that absorbs the excess loop delay. A wake-up sequencer holds the integrators in reset for 64 clocks after power-down is released and then raises valid.

```
            Rin               R3                          +-> comparator hi --> retime --+--> d_hi
  inp ---/\/\/--+--| OTA |---/\/\/--+-- p ---+--[preamp]--+                              |
  inn           |  |  C1 |          |        |            +-> comparator lo --> retime --+--> d_lo
                |                R4 + C3     |                 ^ qref --[preamp replica] |
                +--- DAC1 <--------------------------------------------------------------+
                                             +-- DAC2 <----------------------------------+
  clk --[and2 with pd]--> comparators, clkdly, wake_seq --> rst, valid
```

The component values come from `scripts/loop_design.py --centre`. It fits C3, R4 and the DAC2 resistance in the model's state space, with the load at p, the DAC2 lag and the DAC edges that the model bench measures at tt, to the pulse response of the ideal loop for 1.9 ns of excess loop delay with k1 at 0.65 of its (1 - z^-1)^2 value. The time constants are then skewed 15% slow. The delay, the k1 scale and the skew were chosen on the block figures in data/corner_blocks.csv for the worst case over the four corners at -3 dBFS with the threshold spacing 3 sigma narrow and wide, and at -40 and -60 dBFS (doc/failures.rst, 5.9). The blocks are listed in the next table.

| Cell | Contents |
|---|---|
| ota | two-stage Miller OTA, NMOS input pair, resistive CMFB, power-down switches |
| int1_rc | input resistors, C1, integrator reset switches |
| passive | R3, R4, floating C3, common-mode caps at p, reset switch |
| preamp | resistor-loaded NMOS pair, gain about 5, one on p and a large-pair replica on the threshold taps |
| comparator | StrongARM with reference pair, SR latch, retiming latch, DAC driver |
| clkdly | delayed clock for the retiming latches |
| qref | resistor ladder for the thresholds and vcm, off in power-down |
| dac1, dac2 | tri-level resistive DACs, every switch open in power-down; dac2's switches take dac1's gate drive |
| bias | mirror of the bench current, series switch and gate clamp in power-down |
| wake_seq | sequencer logic (rtl/wake_seq.sv), synthesised to kit standard cells |

The macro pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.6 V |
| vrefp, vrefn | in | bench reference, 0.85 V and 0.35 V |
| ibias | in | bench bias current, 10 uA into the macro |
| clk | in | 64 MHz clock |
| pd | in | power-down, active high, asynchronous; must be high while the supplies come up |
| d_hi, d_lo | out | thermometer code, code = d_hi + d_lo - 1 |
| valid | out | asserted from the first valid code |
| vdda, vddd, vss | supply | 1.08 V to 1.32 V, 0 to 85 C |

## 2 Results

<!-- results: written by scripts/datasheet.py from a sign-off run -->

The figures below come from the CI run of commit 4192ad6, which ended SIGNOFF OPEN for the modulator and the drawn quantizer path, and SIGNOFF PASS for the drawn core. Transistor figures simulate ota and int1_rc from their extracted layout and every other cell on its schematic with estimated wire loads, and each is the worst over the corners and mismatch samples that its row names. The dc and tone decks run the sequencer as its event-driven model, dc at reltol 1e-3 and the tone at 3e-4, and the wake and idle decks simulate it on kit cells (whole-modulator run time, sections 4 and 9). The model figures come from the loop model with parameters from block runs at the same corner, and the model bench's quantizer run also gives clock to DAC and the retiming margin.

| Row | Limit | Figure | Unit | Where | Source |
|---|---|---|---|---|---|
| SNDR over 1 MHz of 512 codes, 125 kHz tone at -6 dBFS | at least 50 | 61.2 | dB | tt | schematic, ota and int1_rc extracted |
| Output tone level of 512 codes for a -6 dBFS, 125 kHz input | at least -6.5 and at most -5.5 | -6.071 | dBFS | tt | schematic, ota and int1_rc extracted |
| Active power from VDDA, VDDD, the bias source and the references | at most 2.4 | 0.8276 | mW | tt | schematic, ota and int1_rc extracted |
| Largest mean-code difference between model and transistors over the DC transfer | at most 0.01 | 0.00391 | FS | ss_hot | model against the schematic, ota and int1_rc extracted |
| Mean of 512 codes against a +0.25 FS DC input | at most 0.02 | 0.00195 | FS | ss_cold | schematic, ota and int1_rc extracted |
| Mean of 512 codes against a +0.25 FS DC input, fixed-seed mismatch | at most 0.02 | 0.00586 | FS | tt sample 2 | schematic, ota and int1_rc extracted |
| Power-down release to the first valid code | at most 2 | 1.04 | us | ss_hot | schematic, ota and int1_rc extracted |
| Power-down current from VDDA, VDDD and the bench bias source, clock running | at most 2 | 0.618 | uA | ff_hot | schematic, ota and int1_rc extracted |
| Peak SNDR over 1 MHz at -3 dBFS, loop model with parameters from block runs | at least 58 | 59.47 | dB | ss_cold sample 4 | model |
| Stretch: peak SNDR over 1 MHz at -3 dBFS, loop model | at least 64 | 61.6 | dB | ss_cold | model |
| Clock edge to DAC switch edge at 5 mV overdrive | at most 3 | 2.161 | ns | ss_hot | schematic, ota and int1_rc extracted |
| OTA unity-gain bandwidth, loaded as in the first integrator | at least 120 | 173.9 | MHz | ss_hot | schematic, ota and int1_rc extracted |
| OTA differential loop phase margin, loaded as in the first integrator | at least 55 | 66.74 | deg | ff_hot | schematic, ota and int1_rc extracted |
| Common-mode feedback loop phase margin | at least 55 | 66.31 | deg | ff_hot | schematic, ota and int1_rc extracted |
| Failures of the self-checking sequencer bench and reset test | at most 0 | 0 |   |   | RTL and gate netlist |
| Worst sequencer slack at the slow corner with 5% derate | at least 0 | 0.247 | ns |   | routed sequencer |
| Worst sequencer slack at the fast corner with 5% derate | at least 0 | 0.0747 | ns |   | routed sequencer |
| Routing violations of the sequencer | at most 0 | 0 |   |   | routed sequencer |
| VDDA current, OTA output common mode, thresholds and vcm settled within 2% before the integrator reset opens | at least 0 | 540.2 | ns | ss_hot | schematic, ota and int1_rc extracted |
| Peak SNDR at -3 dBFS, loop model with the threshold spacing 3 sigma narrow | at least 58 | 60.25 | dB | ff_hot | model |
| Peak SNDR at -3 dBFS, loop model with the threshold spacing 3 sigma wide | at least 58 | 59.92 | dB | ss_cold | model |
| SNDR over 1 MHz at -40 dBFS, loop model with parameters from block runs | at least 18 | 18.24 | dB | ss_cold | model |
| SNDR over 1 MHz at -60 dBFS, loop model; a record with no nonzero code fails | at least 0 | 0.8932 | dB | ss_cold | model |
| Retiming clock edge less the latest comparator decision at 0.5 mV overdrive at p, both comparators and directions | at least 0 | 0.03953 | ns | ss_cold sample 4 | schematic, ota and int1_rc extracted |
| Falling less rising DAC edge at 50 mV overdrive, the largest of DAC1 and DAC2, charge-equivalent times, nominal devices | at least -10 and at most 10 | -10.99 to -6.561 | ps | every corner run | schematic, ota and int1_rc extracted |
| DAC1 middle level against the mean of the outer levels, from the model's DAC currents | at least -0.1 and at most 0.1 | 0 | % FS | tt | schematic, ota and int1_rc extracted |
| 90th percentile of the in-band noise of 30 seeded model variants on the tone record, less that of the transistors | at least -3 | 14.2 | dB | tt | model against the schematic, ota and int1_rc extracted |
| int1_rc: DRC violations | none | no violation |   |   | extracted layout |
| ota: DRC violations | none | no violation |   |   | extracted layout |
| int1_rc: LVS against the schematic | match | 10 devices and 9 ports match |   |   | extracted layout |
| ota: LVS against the schematic | match | 42 devices and 9 ports match |   |   | extracted layout |
| Differential loop crossing of the drawn OTA in the drawn first integrator | at least 120 | 173.9 | MHz | ss_hot | extracted layout |
| clkdly: DRC violations | none | no violation |   |   | extracted layout |
| comparator: DRC violations | none | no violation |   |   | extracted layout |
| dac1: DRC violations | none | no violation |   |   | extracted layout |
| clkdly: LVS against the schematic | match | 12 devices and 4 ports match |   |   | extracted layout |
| comparator: LVS against the schematic | match | 48 devices and 11 ports match |   |   | extracted layout |
| dac1: LVS against the schematic | match | 50 devices and 17 ports match |   |   | extracted layout |
| Clock edge to DAC switch edge at 5 mV overdrive, with the drawn comparators, delayed clock and DAC1 | at most 3 | 3.072 | ns | ss_hot | extracted layout |

The lowest peak SNDR over every corner and sample is 59.47 dB (ss_cold sample 4) against the limit of 58 dB, and the tone at tt gives 61.2 dB, with its in-band noise 14.2 dB below the 90th percentile of 30 seeded model variants on the same record. The DAC2 switches take the gate drive of DAC1, and the retiming latch's q pull-up is sized so that the rise and fall edges of both DACs lie within 11 ps of each other at tt, ss_hot, ss_cold and ff_hot on the schematic (design failures, 2.18); a symmetric drive was built and not kept (design failures, 2.23). At low input the model gives 18.24 dB at -40 dBFS (ss_cold) and 0.8932 dB at -60 dBFS (ss_cold) at worst, against 18 and 0 dB, which both rows meet (design failures, 5.8 and 2.21). The agreement bench runs at every corner on a DC staircase of -0.45 and +0.45 FS and differs from the model by 0.00391 FS at most. The threshold spacing at p has a sigma of 2.36 mV (20 samples of the model bench's quantizer deck at tt, data/threshold_sigma.csv), and the row with the spacing 3 sigma narrow gives 60.25 dB at ff_hot against the limit of 58 dB. The drawn quantizer path gives 3.072 ns from clock to DAC at ss_hot in its own sign-off, signoff/quantizer.toml, and the modulator's sign-off still simulates it on its schematics, because the wake deck did not converge with the extracted cells (design failures, 2.17). Every open item is listed with its reason in signoff/pending, which CI prints. The whole datasheet is doc/datasheet.rst, generated from the same run. The plot below shows the codes and the spectrum, with the fitted tone taken out, of its tone run.

![tone run at tt](doc/tone_tt.png)

<!-- end of results -->

## 3 Set-up

Two commands set up a fresh machine and check it. The first builds the device tables and the sequencer netlist and runs the tone bench at the typical corner. The second runs the tests.

```
python3 -m pip install -r requirements.txt && make typ
make test
```

The project needs ngspice, yosys (with read_slang), Icarus Verilog, the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends with SIGNOFF PASS is signed off. `bash .ci/run` installs the Python and Debian packages, builds everything and runs the sign-off and the tests as CI does.

## 4 Make targets

The make targets are listed below. The sign-off path (`make build`, `make typ`, `make test`, .ci/run and the bench commands of signoff/*.toml) runs from scripts/ and benches/. The probes that design reviews ran outside CI, with their own decks, are kept in review/, and the targets marked "review" call them.

| Target | What it does |
|---|---|
| `make typ` | whole modulator at tt with a 125 kHz, -6 dBFS tone over 512 clocks, bitstream and spectrum in build/typ/tone.png |
| `make corners` | `signoff run`: every bench at the four corners and the fixed-seed mismatch samples |
| `make model` | model bench at ss_cold: block runs, then the loop model over 65536 clocks, its SNDR and the in-band noise estimate from .noise (`scripts/model_run.py --design` runs the design values) |
| `make wake` | cocotb bench of the sequencer and its reset test in Icarus (also `make seq-bench`) |
| `make seq-flow` | stock OpenROAD flow of the sequencer on sg13g2_stdcell |
| `make core` | draws the OTA and the first integrator (build/gds) and runs their DRC, LVS, extraction and loop row (signoff/core.toml) |
| `make quantizer` | draws clkdly, the comparator, dac1 and the preamplifier (layout/quantizer.py) and runs their DRC, LVS, extraction and clock-to-DAC row (signoff/quantizer.toml) |
| `make gds` | the GDS of ota and int1_rc from layout/core.py and of the quantizer path from layout/quantizer.py, also part of `make build` |
| `make layout-plot` | doc/core_layout.png and doc/quantizer_layout.png from the GDS |
| `make tables` | gm/ID tables of sg13_lv and delay tables of the kit inverters, in build/tables |
| `make loop` | prints the loop component values of the design equations |
| `make corner-blocks` | model bench at tt, ss_hot, ss_cold and ff_hot, block figures into data/corner_blocks.csv |
| `make centre` | `make corner-blocks`, then the centred loop values and each scenario's model SNDR |
| `make threshold-sigma` | model bench at tt with 20 fixed-seed mismatch samples, threshold spread into data/threshold_sigma.csv |
| `make datasheet` | doc/datasheet.rst, its plots and doc/tone_tt.png in doc/, and section 2 of this README, from the last sign-off runs in build/signoff (name the run with RUN=...) |
| `make test` | the Python tests |
| `make pending` | prints the open items |
| `make threshold-sweep` | review: the loop model with each threshold moved by 2 mV and with both scaled, on the runs of `make corner-blocks`, into data/threshold_sweep.csv (review/threshold_sweep.py) |
| `make dac2-step` | review: a DAC2 unit step at tt, ss_cold and ff_hot, the eight-segment cell against lumped and 32-segment units (review/dac2_step.py, review/dac2_step.sp) |
| `make idle-frozen` | review: the idle bench at ff_hot with each quantizer code held by .ic (review/idle_frozen.py) |
| `make crossings` | review: dc, wake and the model bench once at the seven crossing corners of doc/crossings.rst (review/crossings.py) |
| `make agreement` | review: the agreement bench of the sign-off at one CORNER (default tt), the whole modulator on a DC staircase of -0.45 and +0.45 FS against the loop model with block parameters (review/agreement_run.py) |
| `make tone-check` | review: the tone at tt with DAC1, virtual grounds and references probed, at reltol 3e-4 and 1e-4 (review/tone_check.py, review/tone_probe.sp) |

`review/tone_spread.py` has no target. It runs 30 seeded model variants on the codes of a stored tone record, as the tone bench now does in the sign-off.

## 5 Documents

`doc/design_review.rst` holds the findings of the plan reviews and the run that covers each, and `doc/review_runs.rst` gives the review runs of the threshold sweep, the DAC2 step and the frozen idle codes. The probes behind those runs, and behind `doc/crossings.rst`, which holds the runs at the crossing corners, are kept in review/ apart from the sign-off path in scripts/. `doc/failures.rst` keeps each design failure met, with its cause and fix, and `doc/simulation_time.rst` the simulation times of the sign-off. `doc/core_layout.png` and `doc/quantizer_layout.png` show the drawn OTA and first integrator and the drawn quantizer path, plotted from their GDS by `make layout-plot`.
