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

The table below holds the figures of the specification's rows. Each names its bench and corner.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| gain at 300 kHz, 100 mVpp | 0 +/- 0.5 dB | 0.019 dB | 0.024 dB | 0.014 dB | passband |
| attenuation at 1.2 MHz below 200 kHz | at least 36 dB | 56.5 dB | 56.3 dB | 56.8 dB | stopband |
| 7.7 MHz blocker at its 300 kHz alias | recorded | -21.0 dB | -20.6 dB | -21.4 dB | stopband |
| release after EN | at most 3 us | 2.40 us | 2.40 us | 2.40 us | wakeup |
| output common mode at release | at most 10 mV | 1.4 mV | 9.5 mV | 1.2 mV | wakeup |
| bias current at release | at most 1 % | 0.0004 % | 0.0001 % | 0.0001 % | wakeup |
| active power | at most 18 mW, typical | 14.5 mW | 9.9 mW | 21.4 mW | passband |
| power-down current | at most 2 uA, fast | | | 0.034 uA | powerdown |
| settling error, stage 1 and stage 5 | at most 0.1 %, slow | | 0.014 % (-40 C), 0.008 % (85 C) | | settling |
| differential phase margin | at least 45 deg | 71.0 deg (-40 C), 69.3 deg (85 C) | 73.2 deg, 72.2 deg | 68.6 deg, 66.2 deg | stability |
| common-mode phase margin | at least 45 deg | not read | not read | not read | stability |
| bias start-up to 1 % | at most 2 us | 0.13 us | 0.13 us | 0.12 us | startup |
| THD, 400 mVpp at 100 kHz (stretch) | at most -50 dB, typical | -96.4 dB | | | thd |
| in-band output noise (stretch, estimate from .noise) | at most 300 uVrms | 187 uVrms | 155 uVrms | 218 uVrms | noise |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer |
| flow slack at slow and fast, violations | at least 0 ns, 0 | 0.42 ns, 0.14 ns, 0 | | | flow |

The figures above come from the `signoff run signoff/araleap.toml` of the CI run of an earlier landing (2026-12-23), on the schematic with junction areas and estimated wire loads. Since then the benches have changed (wake-up read at the end of phase 2 with gear integration, power-down read after EN falls from operation, common-mode margin read, level-shifter and clock-generator rows added), and the sign-off run of this version has not been recorded here yet. The runs below were made with `signoff sim` while the design was changed, each on the schematic unless it says extracted:

| row | figure | run |
|---|---|---|
| gain at 300 kHz | 0.0192 dB | passband, typical |
| active power | 14.5 mW | passband, typical |
| attenuation at 1.2 MHz | 56.9 dB (typical), 57.0 dB (fast, extracted integrator) | stopband |
| release after EN | 2.39 to 2.50 us over EN phase | make wakeup-sweep, slow |
| output common mode at release | 5.37 mV (slow), 1.71 mV (fast), 5.06 mV (typical, extracted) | wakeup |
| same, under mismatch | 2.91 to 7.58 mV over 10 samples | make wakeup-mismatch, slow |
| EN dropped mid-count | release 2.50 us, 5.38 mV | wakeup_toggle, slow |
| power-down current | 0.133 uA, sequencer cells excluded | powerdown, fast |
| settling error | 0.014 % (-40 C), 0.008 % (85 C) on the schematic; 0.112 %, 0.117 % extracted | settling, slow |
| differential and common-mode margin | 70.6 and 69.8 deg (typical); 63.0 deg common mode at fast, 85 C, extracted | stability |
| THD (stretch) | -96.9 dB | thd, typical |
| noise (stretch, estimate) | 186.2 uVrms | noise, typical |

The integrator is drawn (layout/integrator.py) and judged in signoff/integrator.toml: DRC and LVS pass, and its extracted settling misses the row, so the whole filter still simulates the schematic integrator. The reltol halving of each whole-filter figure is in doc/notes/tolerance_of_whole_filter_figures.rst.

The rows not yet met and the parts not yet built are listed in signoff/pending, which CI prints.

### 1.1 Records outside CI

The benches below were also run at corners that their rows do not name, each once with `signoff sim` on the schematic. They ran before the VCM divider reached its present 4 kOhm per side, with 8 kOhm (thd, settling at fast) or 27 kOhm per side (settling at typical).

| bench | corner | figure |
|---|---|---|
| thd | slow | -92.1 dB |
| thd | fast | -99.3 dB |
| settling | typical, 27 C | 0.0084 % |
| settling | fast, -40 C and 85 C | 0.0054 %, 0.0029 % |


## 2 Commands

Simulate the whole filter at the typical corner (300 kHz tone, gain and power):

    make simulate

Run the tests (synthesis, measurement scripts and sequencer bench):

    make test

Both need the tools listed below on PATH. `.ci/run` installs the Python packages into a fresh environment, builds everything from source, runs `make test`, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## 3 Tools

| tool | use |
|---|---|
| ngspice 45 with the SG13G2 models under $PDK_ROOT | every bench |
| Icarus Verilog | the sequencer, alone and co-simulated in the whole-filter decks |
| OpenROAD-flow-scripts in $FLOW_HOME | the sequencer's flow |
| Python 3 with numpy, scipy and pytest (python/requirements.txt) | synthesis, measurements, tests |
| signoff | sign-off of every row of the specification |

The project needs `signoff`, the sign-off command installed on the machine. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## 4 Simulation time

One whole-filter transient (the passband deck, 27.1 us simulated at the typical corner) took 15.5 CPU-minutes in `signoff sim signoff/araleap.toml passband --corner tt`, against the plan's budget of 6 minutes. About 830 PSP transistors are evaluated at each of several hundred time points a clock period, most of them within a few nanoseconds of a clock edge. The CI run's wall time is given in Sec. 4.1.

### 4.1 CI wall time

The CI run that made the figures of Sec. 1 took 2072 s of wall time (34.5 minutes, as .ci/run prints it) and 194 CPU-minutes on the machine's 8 cores, while three other simulations shared the machine. A second run of the same simulations on a clean clone, with the machine otherwise idle, took 1602 s (26.7 minutes), within the specification's aim of 30 minutes. The 27 us transients at each corner (passband, stopband and thd) set most of it.

## 5 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; capacitors.sp is generated by python/araleap/capacitors.py |
| benches/ | ngspice decks, their measurement scripts and block benches |
| python/araleap/ | ladder synthesis, capacitor ratios and unit arrays, measurements, noise estimate |
| rtl/ | wake-up sequencer |
| flow/ | OpenROAD configuration of the sequencer and its script |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest, sequencer testbenches, planted faults |
| doc/ | design review and design notes |
