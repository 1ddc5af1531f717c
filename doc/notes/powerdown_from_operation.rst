.. ------------------------------------------------------------------------------
.. powerdown_from_operation.rst : power-down bench that never powered down
.. ------------------------------------------------------------------------------

Power-down current read from a filter that never ran
====================================================

The first powerdown deck held EN low for the whole run and started every node at 0 V with uic. Its 3 to 4 us window read nodes that were still charging from zero, not the state that the filter is left in when EN falls, and its figure was the magnitude of the signed sum of the AVDD and DVDD currents, so a current from AVDD into DVDD cancelled part of the AVDD current. The sign-off run gave 0.034 uA at the fast corner.

The deck now enables the filter at 0.1 us and drops EN at 1.2 us, in the middle of the reset count. EN rises again at 4.0 us, the filter filters a 300 kHz tone after its release, and EN falls once more at 7.5 us. Each case is read over the last microsecond (mid-count) or the last two microseconds (while filtering) before its window ends, as each supply's own average magnitude, and the two are added. The averages span whole clock periods, because each CLK edge still moves charge through the clock input gate. A case counts only when the two halves of its window agree within 20 %.

In ``signoff sim signoff/araleap.toml powerdown --corner fast`` on the schematic the mid-count case gave 0.133 uA and the case while filtering 0.087 uA, with 0.034 to 0.066 uA flowing from AVDD into DVDD. With reltol halved to 5e-4 the figure moved from 0.1327 to 0.1325 uA. The sequencer still runs as co-simulated RTL in this deck, so its standard cells' leakage on DVDD is not in the figure.

A copy of the deck that saved every node (fast corner, schematic) listed the nodes between 0.4 V and AVDD less 0.4 V at the end of both windows. They are the capacitor network, the virtual grounds and outputs, VCM, the CMFB nodes and the op-amp tails, at 1.6 to 1.7 V because the open VCM divider leaves them floating together behind the reset and phase-1 switches. The gates among them are the input pairs, whose tail source is off, and the common-mode control devices, whose enable device in series is off, so none of them opens a path between the supplies.
