Design failures
===============

Each entry is a version that did not work, with its cause and the fix. Figures are from the schematic at the
named corner.

Loop deck
---------

Operating point failed with the logic in the deck
   The whole-loop deck stopped at its operating point (gmin and source stepping failed). XSPICE devices switch
   ngspice from KLU to its older sparse solver, and the BBPD's hold latch and the TSPC nodes have no DC path.
   Fix: ``.options klu rshunt=1e9`` and an initial state for the BBPD latch.

Pump discharged vprop before the first reference edge
   The divider's operating point left fb high, so the PFD came up with dn set. With no reference edge to reset
   it, the pump pulled vprop from 0.35 V to 0.27 V in 2 ns. Fix: the program counter starts just after its
   reload and the PFD in its idle state, so the first fb edge comes four prescaler cycles after start.

Frequency moved with the time step
   The loaded chain ran 1.05 MHz slower at a 2 ps maximum step than at 1 ps (4584.2 and 4583.2 MHz at tt). That
   is 6 ps of static error against a preset found at 1 ps. Fix: the preset search and the loop run use the same
   step.

Loop logic
----------

Verilator missed the reset
   The DAC code was 0 at 1 ns in d_cosim. Verilator gives no edge to a reset that is low from time zero, so the
   preset was not loaded until the first clock. Fix: ``--x-initial-edge``.

Two d_cosim instances of one library
   ngspice crashed, or the second instance gave wrong codes, because the shim keeps its output state in static
   variables. Fix: one instance for each library file.

Preset register reset by the same event as the load
   ``dac_code`` was unknown when reset was applied with no clock running. Fix: the preset register is reset by
   the raw ``rst_n``.

PFD and charge pump
-------------------

Reset pulse too long
   Two stages of 2-fin l=84n inverters gave 53, 72 and 42 ps at tt, ss and ff. Fix: shorter devices, then wider
   reset-path gates so doubled wire load moves the pulse by 5 ps rather than 13.

Pump mismatch at code 31
   One shared steering switch for each polarity gave 7.6% at code 31, because its current density moved with
   the code and no longer matched the replica. Fix: a switch for each bit at the replica's density (0.4%).

Replica amplifier offset
   With the sinks at l=252n and LVT loads, the amplifier balanced 10 to 20 mV off and the mismatch reached 7.1%
   at ss. An SLVT input pair had also gone into triode with out at 0.5 V. Fix: an LVT input pair and SLVT
   loads (1.4% at ss).

Up sources in triode at ss
   2 fins a unit at l=126n gave 76 uA at code 18 against 90. Fix: 4 fins a unit at l=63n (88.7 uA).

Divider
-------

No DC operating point
   The TSPC nodes of the counters float at DC, so gmin stepping, source stepping and the transient operating
   point all failed. Fix: the benches start from zero with ``uic``. The loop deck uses ``rshunt``.

Behavioural model
-----------------

Divider stuck high
   The XSPICE flip-flops were wired with set tied high (pin order data, clk, set, reset). Fix: set and reset
   tied low.

Oscillator started slow
   With ``uic``, vprop started at 0 V and took 4 ns to reach vcm, so the oscillator started about 1 GHz slow.
   Fix: initial conditions on vprop and the DAC bit nodes.

First fb edge one period early
   The counter started at 0, so the first divided period was 17 cycles. Fix: the counter starts at N - 1.

Measurements
------------

Solver tolerance in the device sweeps
   A tighter ``abstol`` made the DC operating point fail at low Vgs, and pA-level currents gave gm/Id above the
   thermal limit. Fix: default tolerances, and rows below 1 nA per fin dropped from the tables.
