.. ------------------------------------------------------------------------------
.. sequencer_cells.rst : sequencer simulated in its standard cells
.. ------------------------------------------------------------------------------

Sequencer in standard cells
===========================

The wake-up, wake-up-after-toggle and power-down decks simulate the wake-up sequencer as the kit's sg13g2_stdcell cells at transistor level on DVDD. Its PRE and RST edges into the level shifters are then the cells' own, and its DVDD leakage is part of the power-down current. The passband, stopband and THD decks keep the RTL co-simulated through d_cosim, because their figures are read long after the wake-up.

1. Netlist
----------

The netlist is written by the flow's own synthesis step. The Makefile runs the ORFS ``synth`` target with the project's flow settings (flow/config.mk) into build/synth, so Yosys reads the RTL through slang and maps it with the platform's ABC script, typical 1.2 V Liberty, don't-use list and tie cells, exactly as the full flow does. A separate Yosys script was not written, because it would have to follow every later change of the platform's settings by hand. The step takes about 4 s.

The generator python/araleap/sequencer_cells.py turns the structural Verilog into the subcircuit ``sequencer`` in build/sequencer_cells.sp. It takes each cell's pin order from the kit's SPICE view, ties the cells' VDD to dvdd and VSS to avss, sends a constant 1 or 0 to dvdd or avss, and leaves only output pins open. An unknown cell, an unknown pin, an open input or a line it cannot read stops it with an error. The subcircuit has the same ports as the RTL view.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock copy from the clock generator, gated by EN
   * - en
     - input
     - enable, clears every register while low
   * - pre
     - output
     - precharge, high in reset
   * - rst
     - output
     - integrator reset, high in reset
   * - ready
     - output
     - low in reset, rises one cycle after RST falls
   * - dvdd
     - supply
     - cells' VDD
   * - avss
     - supply
     - cells' VSS

The present netlist holds 37 cells: ten sg13g2_dfrbpq_1 registers, one sg13g2_tiehi and 26 logic cells. The library has no register with an asynchronous set outside its scan register, so PRE and RST are held inverted in reset registers and driven through an inverter each. EN drives the RESET_B pin of every register and the clock copy drives every clock pin directly. The buffers that placement and clock tree synthesis add, and the wire capacitance of the routed block, are not in the netlist.

signoff supplies the kit's SPICE view of every cell that a deck instantiates, so no include key is needed in the sign-off configuration. Adding the kit's cell file through ``[spice] include`` defines each cell twice, and ngspice then warns and keeps the first definition.

2. State at power-up
--------------------

Every register is cleared while EN is low, so PRE and RST are high and READY is low from the moment the cells have enough supply to switch. In the wakeup runs below, both supplies ramp in 40 ns with EN low. The sequencer's PRE and RST cross half of DVDD 20.5 ns into the ramp at tt (DVDD 0.62 V) and 25.7 ns at slow (DVDD 0.69 V), and follow DVDD from there. READY stays below 56 mV throughout. The AVDD-side RST is held high by the shifters' rest from 17 ns and stays high until release. No register starts in an unknown state that holds RST or PRE wrong.

A scratch deck of the cells alone (not kept in the project) ramped DVDD in 40 ns with EN low and a DVDD clock running from time zero. At tt and slow PRE and RST were at DVDD and READY below 0.1 uV from 50 ns on. After EN rose at 1.001 us, PRE fell at 1.938 us, RST at 3.438 us and READY rose at 3.563 us, which is the count of the RTL.

3. Results
----------

The wake-up and power-down figures are compared below with the runs of the co-simulated RTL. Each comes from one ``signoff sim`` of the named bench and corner on the schematic of the analog blocks, with the deck's own tolerances (gear integration, reltol 1e-4 for the wakeup decks and 1e-3 for powerdown). The RTL figures at slow come from the sweep of EN over one clock period, which includes the deck's own EN at 126 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - RTL
     - Cells
   * - wakeup.release_us
     - slow
     - 2.39 to 2.50 us
     - 2.503 us
   * - wakeup.cm_error_mv
     - slow
     - 5.37 mV
     - 5.09 mV
   * - wakeup.release_us
     - tt
     - 2.503 us
     - 2.503 us
   * - wakeup.ready_us
     - tt
     - 2.563 us
     - 2.562 us
   * - wakeup.cm_error_mv
     - tt
     - 3.44 mV
     - 3.37 mV
   * - wakeup_toggle.release_us
     - slow
     - not run
     - 2.503 us
   * - wakeup_toggle.cm_error_mv
     - slow
     - not run
     - 5.09 mV
   * - powerdown.supply_ua
     - fast
     - 0.133 uA
     - 0.381 uA

The power-down figure of the RTL runs held no sequencer current, because the bridges draw none. With the cells it rises by 0.25 uA, and DVDD alone carries 0.30 to 0.34 uA. It stays well below the 2 uA limit. With reltol halved to 5e-4 the figure moved from 0.3813 to 0.3798 uA.

The wakeup deck with reltol halved to 5e-5 stopped at slow with "timestep too small" at 4.19 us, on the sequencer's clock input (clkd) at a CLK rise, after the release had been passed. At tt the halved run moved the common-mode figure from 3.366 to 3.411 mV, well within a tenth of its 6.6 mV margin to the limit, and left the release at 2.5027 us. The halved run took 29 CPU-minutes.

A second scratch deck of the cells alone read their DVDD current with EN and CLK low, averaged from 1 to 2 us after a 40 ns ramp. It is given below for each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - DVDD
     - Current
   * - slow (ss, -40 C)
     - 1.08 V
     - 0.62 nA
   * - tt (27 C)
     - 1.2 V
     - 7.7 nA
   * - fast (ff, 85 C)
     - 1.32 V
     - 370 nA

The whole filter's DVDD current at fast is a little lower than the cells' alone. The RTL runs already showed 0.03 to 0.07 uA flowing from AVDD into DVDD in power-down, which accounts for about that much.

The sequencer's PRE and RST fall in 0.19 ns (10 to 90 %) at tt and 0.25 ns at slow into the level shifter inputs, close to the 0.3 ns of the RTL view's bridges. After EN drops mid-count in the toggle deck, PRE returns high within 1 ns. The release and READY times do not change, because the AVDD retiming flops take RST on the next phase-1 edge.

The cells cost run time, because every clock edge at the ten registers forces short time steps on the whole filter. The run times of the decks are given below, as the CPU time of the ``signoff sim`` run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Simulated
     - CPU, RTL
     - CPU, cells
   * - wakeup
     - tt
     - 6.5 us
     - about 12 min
     - 21.8 min
   * - wakeup
     - slow
     - 6.5 us
     - not run
     - 24.2 min
   * - wakeup_toggle
     - slow
     - 8 us
     - not run
     - 27.8 min
   * - powerdown
     - fast
     - 10.5 us
     - not run
     - 8.4 min
