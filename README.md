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

The table below holds the figures of the specification's rows from a sign-off run of this design on a clean clone (`.ci/run` of commit 4cc0111, 2026-12-25). Every deck with an integrator simulates its extracted netlist (Magic's capacitance with coupling, from layout/integrator.py). The bias cell, clock generator, level shifters and capacitor arrays are schematic with junction areas and estimated wire loads, and the sequencer runs as standard cells in the wake-up and power-down decks. A row that says "schematic" comes from the earlier run of commit 3013297 with the schematic integrator.

| row | limit | typical | slow | fast | bench, view |
|---|---|---|---|---|---|
| gain at 300 kHz, 100 mVpp beside a 500 kHz tone | 0 +/- 0.5 dB | 0.016 dB | 0.024 dB | 0.014 dB | passband, extracted |
| attenuation at 1.2 MHz below 200 kHz | at least 36 dB | 56.89 dB | 56.18 dB | 57.27 dB | stopband, extracted |
| 7.6 MHz blocker at its 400 kHz alias, p1e-to-p2e interval | recorded | -19.36 dB, 62.485 ns | -18.99 dB, 62.507 ns | -19.74 dB, 62.470 ns | stopband, extracted |
| passband ripple, 20 to 580 kHz, capacitor mismatch | at most 0.5 dB, slow | | 0.213 to 0.219 dB (20 samples) | | model_ripple, model with parameters from the extracted integrator |
| model against transistors at 300 kHz | at most 0.3 dB | 0.006 dB | 0.014 dB | 0.004 dB | passband, model and extracted |
| model against transistors at 500 kHz | at most 0.1 dB | 0.008 dB | 0.018 dB | 0.007 dB | passband, model and extracted |
| release after EN | at most 3 us | 2.503 us | 2.503 us | 2.502 us | wakeup, extracted, sequencer in cells |
| output common mode at release | at most 10 mV | 2.92 mV | 4.94 mV | 1.45 mV | wakeup, extracted |
| bias current at release | at most 1 % | 9e-06 % | 2e-05 % | 2e-06 % | wakeup, extracted |
| release, common mode and bias after EN fell mid-count | 3 us, 10 mV, 1 %, slow | | 2.503 us, 4.93 mV, 2e-05 % | | wakeup at slow (its second deck), extracted, sequencer in cells |
| active power | at most 18 mW, typical | 14.40 mW | (9.78 mW) | (21.24 mW) | passband, extracted |
| power-down current, sequencer cells included | at most 2 uA, fast | | | 0.376 uA | powerdown, extracted, sequencer in cells |
| settling error, stages 1 and 5, -40 C and 85 C | at most 0.1 %, slow | | 0.00125 %, 0.00107 % | | settling, extracted |
| same, integrator alone on bench phases and bias | at most 0.1 %, slow, 85 C | | 0.00085 % | | settling of signoff/integrator.toml, extracted |
| differential phase margin, -40 C and 85 C | at least 45 deg | 60.1, 60.3 deg | 63.9, 64.4 deg | 56.3, 56.1 deg | stability, extracted |
| common-mode phase margin, -40 C and 85 C | at least 45 deg | 65.3, 64.7 deg | 67.1, 66.6 deg | 63.2, 62.5 deg | stability, extracted |
| bias start-up to 1 % | at most 2 us | 0.125 us | 0.134 us | 0.118 us | startup, schematic bias cell |
| THD, 400 mVpp at 100 kHz (stretch) | at most -50 dB, typical | -96.7 dB | | | thd, extracted |
| in-band output noise (stretch, estimate from .noise) | at most 300 uVrms | 188 uVrms | 156 uVrms | 220 uVrms | noise, extracted |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer, RTL in Icarus |
| flow slack at slow and fast, violations | at least 0 ns, 0 | 0.42 ns, 0.14 ns, 0 | | | flow, routed netlist |

Figures in parentheses lie at corners that the row does not hold. The project's own rows gave, in the same run: level-shifter delay 4.11 to 4.84 ns (40 mismatch samples, limit 62.5 ns), shifter rest after DVDD loss 1.65 to 2.13 us (limit 5 us), shifter standing current 22 to 37 nA (limit 100 nA), clock phases at least 59.32 ns wide, non-overlap gap 2.41 to 3.16 ns (2.39 ns at worst over 10 mismatch samples at fast) and bias start-up 0.128 to 0.139 us over 20 mismatch samples. Both configurations end with SIGNOFF PASS in that run. The THD figure lies where the simulator's own error is of the same size, and it is known to about 2 dB (design note "Tone onset and Hann-weighted reads", Sec. 4). signoff/pending still lists, under the project's own keys, the agreement rows not yet shown to fail on a degraded copy, the wake-up decks' halved-reltol run, which stopped (design note "Wake-up decks at reltol 1e-3 and a shorter settled window"), the records `make wakeup-record` and `make wakeup-crossings`, which exit 1 since the toggled wake-up became part of the wakeup bench, and the findings R19 to R22, R24 and R25 of doc/design_review.rst, which are not built yet. The settling, wake-up, clock generator, noise and stability decks run with the tolerances and records of the design note "CI brought under an hour", and the stopband and THD decks with those of the design note "Tone onset and Hann-weighted reads". Every figure that they moved is listed there.

The passband bench runs one whole-filter transient with 300 kHz and 500 kHz tones, then the model's block benches and the real-number model at the same corner, and prints the gain, the power and the model's agreement at both tones (doc/notes/one_transient_for_gain_and_agreement.rst). Its record starts 3.5 us after release, where the ringing of the poles near the band edge after the start is still present. The gains are therefore read by fitting both tones together under a Hann weight, which the filter's sampled-data model puts within 0.005 dB of the steady-state gain at both tones; read with a rectangular window, as up to 5e97857, the same record read them 0.010 dB (300 kHz) and 0.023 dB (500 kHz) high, and that error counted into both agreement figures. The stopband and THD decks start their tones after the integrators' release with a smooth rise, which lets their records start earlier (design note "Tone onset and Hann-weighted reads").

The settling deck reads every output 1 ns before the early phase leaves its rail. It read the outputs at the half-supply crossing of the falling early phase before, inside the kick of the edge, and printed 0.191 % on the extracted integrator, which six drawings could not bring under 0.1 % (doc/notes/settling_read_before_the_edge.rst). The integrator is drawn (layout/integrator.py) and judged in signoff/integrator.toml, where DRC, LVS, extraction, its planted layout fault and its settling on bench phases and bias currents pass. The reltol halving of each whole-filter figure in doc/notes/tolerance_of_whole_filter_figures.rst was made on the schematic integrator and not repeated on the extracted one.

`signoff run signoff/araleap.toml --release` was run once, on a clone of commit e8c0bfd built with `make all`, with three parallel runs on a machine shared with other simulations. Its verdict was SIGNOFF PASS: spec 33 of 33 items and faults 3 of 3 passed, in 13448 s of wall time. That commit simulated the schematic integrator with estimated wire loads. No release run was made of 11e69e7, 5e97857 or 4cc0111.

### 1.1 Degraded copies

Each binding signal-path row was shown to fail once on a copy of the tree degraded past its limit. Each patch lies in tests/degraded/ and says in its first lines that it is a deliberate test bug. It was applied to a copy, which was rebuilt and run with `signoff sim` on the extracted integrator. The passband copies ran the model as it stood before its per-stage parameters, which leaves the transistor figures unchanged.

| patch | change | bench, corner | figure | limit | verdict |
|---|---|---|---|---|---|
| opamp_tail_one_unit | op-amp tail of one unit (20 uA) in place of four | settling, slow, -40 C | 0.402 % | at most 0.1 % | fails |
| stage3_from2_half | cap3_from2 of 7 units in place of 14 | passband, typical | -4.041 dB | 0 +/- 0.5 dB | fails |
| stage3_from2_half | same | stopband, typical | 37.21 dB | at least 36 dB | passes |
| stage2_int_half | cap2_int of 17 units in place of 35 | stopband, typical | 32.35 dB | at least 36 dB | fails |
| stage2_int_half | same | passband, typical | -0.207 dB | 0 +/- 0.5 dB | passes |

No single halved ratio fails both the gain and the attenuation. In the ideal sampled response no halved ratio takes the attenuation below 37.3 dB, so the attenuation row is shown failing with stage 2's integrating capacitor halved, which doubles both of its ratios.

### 1.2 Records outside CI

The benches below were run at corners that their rows do not name, each once with `signoff sim` on the schematic. They ran before the VCM divider reached its present 4 kOhm per side, with 8 kOhm (thd, settling at fast) or 27 kOhm per side (settling at typical). The settling figures here and in Sec. 1.3 were read at the half-supply crossing of the falling early phase, before the settling read moved ahead of the clock edge.

| bench | corner | figure |
|---|---|---|
| thd | slow | -92.1 dB |
| thd | fast | -99.3 dB |
| settling | typical, 27 C | 0.0084 % |
| settling | fast, -40 C and 85 C | 0.0054 %, 0.0029 % |

The EN-phase sweep at slow (`make wakeup-sweep`) gave release 2.39 to 2.50 us, and the wake-up under 10 mismatch samples at slow (`make wakeup-mismatch`) gave 2.91 to 7.58 mV, both with the sequencer's RTL and the input common mode at 0 V. The response sweep (`make response-sweep`) and the model sweep (`make model-sweep`) are recorded in the datasheet.

### 1.3 Crossings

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

Simulate the whole filter at the typical corner with 300 kHz and 500 kHz tones, then the model's block benches and the model, for the gain, the power and the model's agreement (about 25 minutes):

    make simulate

Run the tests (synthesis, model, measurement scripts, sequencer netlist and bench, plots):

    make test

Both need the tools listed below on PATH. `.ci/run` installs the Python packages into a fresh environment, builds everything from source, runs `make test`, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

The records outside CI are make targets: `crossings`, `wakeup-crossings`, `wakeup-sweep`, `wakeup-mismatch`, `response-sweep`, `wakeup-record`, `model-sweep`, `onset-study` (the start-transient errors of the tone records, from the model) and `plots` (which makes the datasheet's curves from build/records/).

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

The table below gives the CPU time of each bench in the clean-clone sign-off run of Sec. 1 (commit 4cc0111), summed over its runs. It was read from /proc every 2 s for each simulator process of the run, so a process that ended sooner may be missed (the sequencer and flow benches are not in it). Each run is one ngspice process on one thread, except that the model's op-amp deck runs beside its settling deck. `.ci/run` starts half again as many runs as the machine has cores (12 on 8), so that each of the three planted faults gets four.

| bench | runs | CPU minutes | longest run, CPU minutes |
|---|---|---|---|
| passband | 3 | 59.2 | 20.2 (slow) |
| stopband | 3 | 49.2 | 16.8 (slow) |
| wakeup, with the toggled wake-up at slow | 3 | 37.3 | 20.2 (slow) |
| planted fault coupling_over_wrong_node (the ripple row's 20 samples again) | 20 | 33.6 | |
| model_ripple | 20 | 29.6 | 1.6 (slow sample 10) |
| thd | 1 | 25.6 | 25.6 (tt) |
| noise | 3 | 18.1 | 6.3 (slow) |
| stability | 6 | 15.6 | 3.0 (fast, -40 C) |
| clockgen | 13 | 12.9 | 1.2 (fast sample 10) |
| supply_ramps | 40 | 12.0 | 0.3 (slow sample 19) |
| startup | 23 | 10.5 | 0.5 (slow sample 16) |
| powerdown | 1 | 9.7 | 9.7 (fast) |
| settling | 2 | 9.6 | 4.9 (slow, -40 C) |
| planted fault clock_lead_resistor_short | 3 | 3.3 | |
| levelshift_delay | 40 | 3.1 | 0.1 |
| settling, signoff/integrator.toml | 1 | 2.9 | 2.9 (slow, 85 C) |
| command benches' own Python and model runs | | 1.5 | |

The runs sum to 334 CPU-minutes. The clean-clone CI run took 2826 s of wall time (47 minutes): 2316 s for the spec check of signoff/araleap.toml, 459 s for its planted faults, and signoff/integrator.toml beside them. Both configurations ended with SIGNOFF PASS. thd, the longest single run, started first and ended with the spec check, 38.6 minutes in, and every other run had ended by 37.7 minutes. A later clean-clone run of 25d0d9a, which changed only a test and text, shared the machine with two other simulations for its first 25 minutes and took 3074 s (spec check 2637 s, planted faults 383 s), again with SIGNOFF PASS for both configurations.

Against the run of 5e97857 (3857 s, 423 CPU-minutes), the THD deck stops at 23.1 us instead of 26.1 us and the stopband deck at 14.1 us instead of 16.1 us, because their tones now start after the integrators' release (design note "Tone onset and Hann-weighted reads"). The wakeup bench runs the toggled wake-up in the same run at slow, so that deck starts with the first runs instead of 38 minutes in, and the model's op-amp deck runs beside its settling deck, which takes its time, about a tenth of a ripple sample, off the planted faults' wall time. The machine was also faster than during that run: the model's settling deck, alone, took 90 s before this run against 118 s then and 71 s on the fastest morning, and the stopband deck, whose length fell by an eighth, took 27 % less CPU time. Scaled by the 20 % that the stopband deck suggests, this run would have taken about 57 minutes on the machine of the 5e97857 run. That figure is an estimate, not a run.

A 2-core machine would need the sum under about 200 minutes to finish CI in 100 minutes; at 334 it would take about 170 minutes. The three whole-filter transients of passband, stopband and thd hold 134 of the 334 minutes, 1.1 to 1.2 CPU-minutes per simulated microsecond with the extracted integrator; the model's block decks for the ripple row and its planted fault hold 63; the wake-up decks 37; the remainder is spread over the block benches and their mismatch samples. The whole-filter cost is set by the clock edges: about 230 of the 260 time points of each clock period lie within 10 ns of its two edges.

The changes of this round, each with the runs that show what it moved, are in the design notes "Tone onset and Hann-weighted reads" and "CI brought under an hour" (Sec. 5); the earlier ones are in doc/notes/signoff_time_with_extracted_integrator.rst, doc/notes/wakeup_decks_reltol_and_settled_window.rst and doc/notes/tolerance_of_whole_filter_figures.rst.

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
| tests/ | pytest, sequencer testbenches, planted faults, degraded copies |
| doc/ | design review and design notes |
