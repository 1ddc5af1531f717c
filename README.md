# araleap

Araleap is a fifth-order switched-capacitor elliptic channel-select filter for the I path of a duty-cycled direct-conversion receiver, on IHP SG13G2 thick-oxide (sg13_hv) devices. It runs from 3.0 to 3.6 V over -40 to 85 C, passes 612 kHz and rejects 1.2 MHz by at least 36 dB. Its response is set by capacitor ratios and the 8 MHz clock, so it needs no tuning loop and is ready within 3 us of enable.

The filter simulates a doubly terminated LC ladder with 10 % reflection (0.044 dB ripple) as a leapfrog of five fully differential bilinear switched-capacitor integrators. Stages 1 and 5 carry the terminations, and the bridging capacitors of the ladder become unswitched couplings between stages k and k+2. Every capacitor is built from 50 fF cap_cmim units, one instance a unit.

```
             +-------------------------------- araleap --------------------------------+
 INP/INN ----| int1 <=> int2 <=> int3 <=> int4 <=> int5 -------------------------------|---- OUTP/OUTN
             |   \____C2____/ \____C4____/       (unit capacitor arrays)                |
             | bias: constant-gm with start-up, gated VCM divider -> op-amps, CMFB      |
 CLK --------|> clockgen: EN gate, non-overlap, early phases, drivers -> p1 p2 p1e p2e  |
             |     AVDD retiming flops <- levelshift <- PRE, RST                        |
 EN ---------|> sequencer (SystemVerilog, DVDD) -> PRE RST READY ----------------------|---- READY
             +--------------------------------------------------------------------------+
```

## 1 Results

The table below holds the figures of the specification's rows from a sign-off run of this design on a clean clone (`.ci/run` of commit 81bba82, 2026-12-24). Every deck with an integrator simulates its extracted netlist (Magic's capacitance with coupling, from layout/integrator.py); the bias cell, clock generator, level shifters and capacitor arrays are schematic with junction areas and estimated wire loads, and the sequencer runs as standard cells in the wake-up and power-down decks. A row that says "schematic" comes from the earlier run of commit 3013297 with the schematic integrator.

| row | limit | typical | slow | fast | bench, view |
|---|---|---|---|---|---|
| gain at 300 kHz, 100 mVpp | 0 +/- 0.5 dB | 0.010 dB | 0.016 dB | 0.008 dB | passband, extracted |
| attenuation at 1.2 MHz below 200 kHz | at least 36 dB | 57.01 dB | 56.31 dB | 57.44 dB | stopband, extracted |
| 7.6 MHz blocker at its 400 kHz alias | recorded | -19.36 dB | -18.98 dB | -19.75 dB | stopband, extracted |
| passband ripple, 20 to 580 kHz, capacitor mismatch | at most 0.5 dB, slow | | 0.175 to 0.201 dB (20 samples) | | model_ripple, model with parameters from the extracted integrator |
| model against transistors at 300 kHz | at most 0.3 dB | 0.006 dB | 0.011 dB | 0.006 dB | model_agreement, model and extracted |
| release after EN | at most 3 us | 2.503 us | 2.503 us | 2.502 us | wakeup, extracted, sequencer in cells |
| output common mode at release | at most 10 mV | 2.92 mV | 4.85 mV | 1.42 mV | wakeup, extracted |
| bias current at release | at most 1 % | 8e-6 % | 2e-5 % | 2e-6 % | wakeup, extracted |
| release, common mode and bias after EN fell mid-count | 3 us, 10 mV, 1 %, slow | | 2.503 us, 4.85 mV, 2e-5 % | | wakeup_toggle, extracted, sequencer in cells |
| active power | at most 18 mW, typical | 14.40 mW | (9.78 mW) | (21.24 mW) | passband, extracted |
| power-down current, sequencer cells included | at most 2 uA, fast | | | 0.376 uA | powerdown, extracted, sequencer in cells |
| settling error, stage 1 and stage 5, -40 C and 85 C | at most 0.1 %, slow | | 0.191 %, 0.182 % (not met) | | settling, extracted; 85 C also in signoff/integrator.toml |
| same, schematic integrator | at most 0.1 %, slow | | 0.0141 %, 0.0084 % | | settling, schematic (3013297) |
| differential phase margin, -40 C and 85 C | at least 45 deg | 60.2, 60.3 deg | 63.9, 64.4 deg | 56.4, 56.1 deg | stability, extracted |
| common-mode phase margin, -40 C and 85 C | at least 45 deg | 65.3, 64.7 deg | 67.1, 66.6 deg | 63.2, 62.5 deg | stability, extracted |
| bias start-up to 1 % | at most 2 us | 0.125 us | 0.134 us | 0.118 us | startup, schematic bias cell |
| THD, 400 mVpp at 100 kHz (stretch) | at most -50 dB, typical | -92.2 dB | | | thd, extracted |
| in-band output noise (stretch, estimate from .noise) | at most 300 uVrms | 189 uVrms | 156 uVrms | 221 uVrms | noise, extracted |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer, RTL in Icarus |
| flow slack at slow and fast, violations | at least 0 ns, 0 | 0.42 ns, 0.14 ns, 0 | | | flow, routed netlist |

Figures in parentheses lie at corners that the row does not hold. The project's own rows gave, in the same run: level-shifter delay 4.11 to 4.84 ns (40 mismatch samples, limit 62.5 ns), shifter rest after DVDD loss 1.65 to 2.13 us (limit 5 us), shifter standing current 22 to 37 nA (limit 100 nA), clock phases at least 59.3 ns wide, non-overlap gap 2.42 to 3.16 ns (2.40 ns at worst over 10 mismatch samples at fast) and bias start-up 0.128 to 0.139 us over 20 mismatch samples.

Against the schematic integrator (run of 3013297), the extracted cell and the earlier gain record together moved the gain by at most 0.008 dB, and the extracted cell moved the attenuation by at most 0.32 dB. The output common mode at release fell from 5.09 to 4.85 mV at slow, so the design target of 5 mV now holds at every corner (the limit is 10 mV). The differential phase margins fell by 8 to 13 deg and the common-mode margins by 4 to 6 deg, all still above 56 deg. Against the previous clean-clone run (649e8fc), whose integrator had narrower fingers, THD moved from -95.7 to -92.2 dB and the active power at typical from 14.58 to 14.40 mW.

The integrator is drawn (layout/integrator.py) and judged in signoff/integrator.toml: DRC, LVS and extraction pass. Its settling row misses on the extracted cell (0.191 % at -40 C and 0.182 % at 85 C) in both configurations. Six drawings were tried (doc/notes/integrator_coupling_settling.rst); the best, 0.112 % and 0.117 %, came from the third, whose narrow fingers made the sign-off too long for CI, so both verdicts are SIGNOFF OPEN with the row on signoff/pending. The reltol halving of each whole-filter figure is in doc/notes/tolerance_of_whole_filter_figures.rst. It was made on the schematic integrator and not repeated on the extracted one. The rows not yet met are listed in signoff/pending, which CI prints.

`signoff run signoff/araleap.toml --release` was run once, on a clone of commit e8c0bfd built with `make all`, with three parallel runs on a machine shared with other simulations. Its verdict was SIGNOFF PASS: spec 33 of 33 items and faults 3 of 3 passed, in 13448 s of wall time. That commit simulated the schematic integrator with estimated wire loads; with the extracted integrator the settling row is open, so a release run cannot pass and was not repeated. signoff/integrator.toml was not run with --release.

### 1.1 Records outside CI

The benches below were run at corners that their rows do not name, each once with `signoff sim` on the schematic. They ran before the VCM divider reached its present 4 kOhm per side, with 8 kOhm (thd, settling at fast) or 27 kOhm per side (settling at typical).

| bench | corner | figure |
|---|---|---|
| thd | slow | -92.1 dB |
| thd | fast | -99.3 dB |
| settling | typical, 27 C | 0.0084 % |
| settling | fast, -40 C and 85 C | 0.0054 %, 0.0029 % |

The EN-phase sweep at slow (`make wakeup-sweep`) gave release 2.39 to 2.50 us, and the wake-up under 10 mismatch samples at slow (`make wakeup-mismatch`) gave 2.91 to 7.58 mV, both with the sequencer's RTL and the input common mode at 0 V. The response sweep (`make response-sweep`) and the model sweep (`make model-sweep`) are recorded in the datasheet.

### 1.2 Crossings

Each block's shortest bench was run once at the four crossings of benches/crossings.toml, on the schematic and without mismatch (`make crossings`, `make wakeup-crossings`). The crossings are slow devices at -40 C and 3.6 V (DVDD 1.08 V), fast devices at 85 C and 3.0 V (DVDD 1.08 V), slow devices with bcs passives, and fast devices with wcs passives. The table below gives the range of each figure over the four crossings and the crossing with the worst value. Settling and stability were run at both temperature ends of each crossing, and the wake-up deck with EN at 124, 126 and 187.5 ns (just before and just after a CLK fall, and half a period later).

| bench | figure | limit | over the crossings | worst at |
|---|---|---|---|---|
| startup | bias start-up to 1 % | at most 2 us | 0.117 to 0.134 us | fast devices, wcs passives |
| levelshift_delay | delay from DVDD | at most 62.5 ns | 3.85 to 4.84 ns | fast and hot, 3.0 V |
| supply_ramps | rest after DVDD loss | at most 5 us | 1.30 to 2.22 us | fast and hot, 3.0 V |
| supply_ramps | worst output level with AVDD in range | at most 0.3 V | 0.14 to 0.20 mV | slow and cold, 3.6 V |
| supply_ramps | AVDD from which the outputs hold | at most 2.5 V | 0.80 to 1.39 V | slow and cold, 3.6 V |
| supply_ramps | AVDD current, DVDD absent | at most 100 nA | 0.25 to 8.98 nA | fast and hot, 3.0 V |
| supply_ramps | shifter current, DVDD present | at most 100 nA | 21.9 to 46.3 nA | slow and cold, 3.6 V |
| clockgen | narrowest phase | at least 56 ns | 59.45 to 59.91 ns | fast devices, wcs passives |
| clockgen | shortest non-overlap gap | at least 2 ns | 2.548 to 3.023 ns | slow devices, bcs passives |
| clockgen | longest non-overlap gap | at most 4 ns | 2.576 to 3.044 ns | fast devices, wcs passives |
| settling | stages 1 and 5 | at most 0.1 % | 0.0029 to 0.0135 % | slow devices, bcs passives, -40 C |
| stability | differential margin | at least 45 deg | 67.2 to 74.4 deg | fast and hot, 3.0 V |
| stability | common-mode margin | at least 45 deg | 66.5 to 72.8 deg | fast and hot, 3.0 V |
| wakeup | release after EN | at most 3 us | 2.441 to 2.505 us | slow and cold, 3.6 V, EN at 124 ns |
| wakeup | output common mode at release | at most 10 mV | 1.45 to 5.82 mV | slow and cold, 3.6 V, EN at 187.5 ns |
| wakeup | bias current at release | at most 1 % | 2e-6 to 4e-6 % | fast and hot, 3.0 V, EN at 126 ns |

Every crossing met every row. The wake-up deck first stopped at 71 ns with "timestep too small" at slow devices with bcs passives, and ran through once CLK and EN carried their pin capacitance (doc/notes/timestep_at_clock_edges.rst). EN at 124 ns misses the CLK fall at 125 ns and is captured one period later, as is EN at 126 ns, so it gives the longest release, 2 ns longer than at 126 ns. The wake-up runs took 1317 to 1444 s of wall time each, with the machine shared by about eight runs. The clockgen runs used the deck's earlier 0.2 ns step limit and the stability runs its earlier 30 us operating-point transient (Sec. 4).

## 2 Commands

Simulate the whole filter at the typical corner (300 kHz tone, gain and power):

    make simulate

Run the tests (synthesis, model, measurement scripts, sequencer netlist and bench, plots):

    make test

Both need the tools listed below on PATH. `.ci/run` installs the Python packages into a fresh environment, builds everything from source, runs `make test`, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

The records outside CI are make targets: `crossings`, `wakeup-crossings`, `wakeup-sweep`, `wakeup-mismatch`, `response-sweep`, `wakeup-record`, `model-sweep` and `plots` (which makes the datasheet's curves from build/records/).

## 3 Tools

| tool | use |
|---|---|
| ngspice 45 with the SG13G2 models under $PDK_ROOT | every bench |
| Icarus Verilog | the sequencer bench, the RTL co-simulated in the long decks, and the real-number model |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys | the sequencer's synthesis (standard-cell netlist of the wake-up decks) and its flow |
| KLayout, Magic and Netgen | the drawn integrator: layout script, DRC, extraction and LVS |
| xschem | the top cell's symbol (xschem/araleap.sym) |
| Python 3 with numpy, scipy, matplotlib and pytest (python/requirements.txt) | synthesis, model parameters, measurements, plots, tests |
| signoff | sign-off of every row of the specification |

The project needs `signoff`, the sign-off command installed on the machine. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## 4 Simulation time

The table below gives the wall time of each bench in the clean-clone sign-off run of Sec. 1 (commit 81bba82), summed over its runs. Each run is one ngspice process on one thread. For the first 15 minutes two other simulations shared the machine; after that it ran nothing else, so up to nine simulations shared its eight cores.

| bench | runs | minutes | longest run |
|---|---|---|---|
| wakeup | 3 | 90.8 | 33.1 (slow) |
| stopband | 3 | 77.9 | 26.5 (slow) |
| passband | 3 | 76.9 | 26.0 (slow) |
| model_agreement | 3 | 62.6 | 21.7 (slow) |
| clockgen | 13 | 35.4 | 2.9 (fast, sample 3) |
| wakeup_toggle | 1 | 33.8 | 33.8 |
| thd | 1 | 33.3 | 33.3 |
| settling | 2 | 30.5 | 16.4 (slow, -40 C) |
| noise | 3 | 22.0 | 7.6 (slow) |
| stability | 6 | 19.9 | 3.7 (fast, -40 C) |
| supply_ramps | 40 | 15.8 | 0.5 |
| model_ripple | 20 | 12.7 | 0.7 |
| startup | 23 | 11.3 | 0.6 |
| powerdown | 1 | 10.7 | 10.7 |
| levelshift_delay | 40 | 4.3 | 0.2 |
| flow | 1 | 1.2 | 1.2 |
| settling, signoff/integrator.toml, extracted | 1 | 21.1 | 21.1 (slow, 85 C) |

The runs sum to about 539 minutes for signoff/araleap.toml and 21 for signoff/integrator.toml, against 1095 and 73 in the run of 649e8fc. The clean-clone CI run took 5200 s of wall time (87 minutes), against 9460 s for 649e8fc and 4384 s for the last run on the schematic integrator. That is still nearly three times the specification's aim of 30 minutes. The spec check took 4730 s and the planted faults 422 s after it. The spec check runs the rows in the order of the locked limits, so thd and the project's own wakeup_toggle start about 45 minutes in and end the run, while the cores are no longer all busy.

The changes of 81bba82, each with the runs that show what it moved, are in doc/notes/signoff_time_with_extracted_integrator.rst. The integrator is drawn with fewer, wider fingers (154 transistors against 246), the gain decks read a record from 6.1 us, the stopband deck a 5 us record with its blocker at 7.6 MHz, the stability deck uses KLU with 100 ns steps in its operating-point transient, the noise deck uses 200 ns steps there, and signoff/integrator.toml keeps one settling run. Loosening trtol to 20 stopped the slow stopband deck during the supply ramp and was not kept.

Earlier changes, made on the schematic integrator before the run of 3013297, each with the check that its figures stand:

| change | effect on the figures | CPU time |
|---|---|---|
| passband, stopband and model_agreement stop at 21.1 us and read 11.1 to 21.1 us, not 17.1 to 27.1 us | gain 0.001 dB, attenuation 0.12 to 0.14 dB (doc/notes/tolerance_of_whole_filter_figures.rst) | 22 % less simulated time on nine transients |
| clockgen steps at most 1 ns, not 0.2 ns | every timing figure equal to four digits at fast | 159 s against 208 s a run |
| stability takes its operating point from a 15 us transient, not 30 us | margins at typical and 85 C moved by at most 0.11 deg, and every margin of the sign-off run by at most 0.09 deg | not measured alone; copies with 5 us and 30 us, run side by side, took 164 s and 477 s |
| signoff/araleap.toml runs on every core beside signoff/integrator.toml | none | no core idles after the integrator's runs |

Three more trials saved nothing and were not kept. Trapezoidal integration, at half the CPU time of gear, still stopped the slow passband deck at 71 ns, and at 1.13 us with the 200 Ohm clock. A step limit of 10 ns instead of 5 ns on the slow passband deck took 1349 CPU-seconds against 1373 and moved the gain by 0.005 dB, and one of 20 ns stopped at 3.94 us. With a 5 us transient for the operating point, the stability deck found no margin in any case.

## 5 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; capacitors.sp is generated by python/araleap/capacitors.py |
| benches/ | ngspice decks, their measurement scripts and block benches |
| python/araleap/ | ladder synthesis, capacitor ratios and unit arrays, model parameters, measurements, noise estimate, standard-cell netlist writer, plots |
| rtl/ | wake-up sequencer |
| model/ | real-number model of the filter and its Icarus testbench |
| layout/ | drawing script of the integrator and its picture |
| xschem/ | symbol of the top cell and an example schematic |
| flow/ | OpenROAD configuration of the sequencer and its script |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest, sequencer testbenches, planted faults |
| doc/ | design review and design notes |
