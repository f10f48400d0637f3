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

DAC preset lost at the operating point
   At the operating point the DAC's inputs sat at the bridges' undefined level, so the regulator's set node came
   up for the wrong code. Its filter then took the code step back over 0.47 us, vreg sat 5 mV high and the ring
   ran 56 MHz fast (4556.6 against 4497.6 MHz at code 905, tt), which left -200 ps of static error. Fix: the DAC
   inputs hold the preset at the operating point too.

Settling deck without the regulator at ff
   With the regulator removed from the two-run method's settling deck, the operating point did not converge at
   ff, and with the behavioural chain driving fb directly vprop ran off to about 1e6 V. Fix: the regulator stays
   on a resistor that draws the ring's measured current, and fb reaches the blocks through 100 ohm.

Behavioural phase node at the operating point
   The excess-phase node sat at C times the frequency offset over the leak, far outside the phase's precision.
   Fix: the phase drive is off at the operating point.

Settling deck at a 5 or 10 ps step
   Both aborted with a time step too small at the first reference or fb edge. The deck stays at 2 ps.

Ten-cycle transistor run not in lock
   The transistor ring falls from 4.555 GHz at 0.5 ns to about 4.48 GHz at tt over 12 to 20 ns, so a run started
   20 ps from lock drifts to 109 ps and the correction reads as the wrong sign. Eight warm-up cycles let the error
   grow to 87 ps before the step. Open.

DAC start dip in the settling run
   d_cosim drives its outputs at 0 until its first call, so every DAC code bit fell for about 15 ps at t = 0 and
   the port node lost about 3.5 codes of current for 30 ns, which the settling run spent its first 30 cycles
   recovering. XSPICE gates that passed the preset while reset was low stopped the run at the first code step.
   Fix: the code nodes hold the preset's levels until 0.3 ns and are then handed to the bridges.

Preset static error without the pump's offset
   The preset's static error counted only the chain's frequency error, so at ss, where the PFD and pump hold 10.8 ps
   of their own offset, the settling run really started near 27 ps. Fix: a short run of two PFD and pump pairs
   measures the offset and gain, and the preset is accepted between 15 and 17 ps of their sum.

Transistor run started from an unsettled ring
   The ten-cycle transistor run started at the operating point, and the ring fell from 4.555 to 4.48 GHz over
   12 to 20 ns while regulator and port settled, which swamped the 20 ps step. Fix: a warm-up with the PFD idle in
   20 ns segments until the ring moves less than 0.3 MHz in 2 ns (one at tt, four at ss), every node started where
   it left off, and the DAC at the code that puts the settled ring on 4.5 GHz.

Parallel runs and shared files
   The loop bench's three runs could rewrite the shared header and netlist at the same time, and the model bench's
   runs in threads would share one init file. Fix: the files are written once before the runs start, and the
   model bench's runs are processes.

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

DAC code unknown in the reset test
   Once the preset became a multiplexer of the sequencer and the register, the integral path's asynchronous load
   raced the preset's own reset in the same time step. Fix: a preset flop on the raw reset.

Manual preset writes loaded the old value
   The preset flop updated on the same edge as the load. Fix: the path's reset is held one cycle past the load.

Lock declared with the DAC still slewing
   At S = 0 the sequencer declared lock with 59 ps of error still being worked off in the tracking gear (logic
   bench). Fix: lock also needs a change of sign of the bang-bang decision within the last 16 cycles.

Logic bench sampled the TDC phase at the wrong time
   At loop gain 0.6 the feedback edges crossed the bench's reference-cycle window, which left a 221 ps
   residual. Fix: the accumulator is sampled at each clk_fb edge.

Logic bench passed a start that lost lock at once
   The end-of-start check returned without failing when lock fell just after it rose. A copy with fb_count
   sampled on the rising edge showed it. Fix: that case now fails.

Oscillator chain
----------------

Kvp too low
   A vprop stack of 3 fins on each device gave 1.8 GHz/V, because the input device limited the stack. Fix: 6 fins
   on the input and 3 on vprop (2.8 GHz/V at tt).

Regulator set point 12% low
   With RVT l=100n mirrors, the PMOS diode and its copy differed by 0.2 V in drain voltage. Fix: an 8-fin SLVT
   pair whose diode drops about 0.22 V, close to the copy's.

Slow vcm recovery
   With 0.5 pF of compensation and a 10 uA tail, a 155 uA step pushed vcm 63 mV off for about 10 ns. Fix:
   0.15 pF and a 20 uA tail.

Pushing of 1.9 GHz/V at 10 MHz
   The set node followed vdd at -15 dB through the copy's output conductance. Fix: 10 pF across the top resistor
   and l=42n copies (0.12 GHz/V). The same filter leaves 10% of each iint step with a 0.47 us time constant.

Band overlap 1.6% at ss
   The DAC span was only 6% at ss because the pass device was in triode at 0.665 V. Fix: a 64-fin pass device and
   a 1.5 k bottom resistor (span 8.2%, overlap 3.7%).

Lowest band too fast at ff
   With vreg near 0.5 V at every corner the ring ran 1.54 times its tt speed at ff and 0.69 times at ss, and
   the bank's 2.6:1 range could not span both. The lowest band at ff was 4.287 GHz. Fix: the regulator's set
   point comes from a replica of a ring stage (lowest band at ff 3.46 GHz, vco bench on the core branch).

Replica stage with its input tied to its output
   The first replica tracked process the wrong way: at a given supply it carried less current at ff -40 C than
   at ss 125 C, so the ring would have spread more than with a fixed vreg. Fix: a quarter-size ring stage with
   both devices fully on, carrying 90 uA.

One boost port for both controls
   A single set of pull-downs fed by the proportional and the DAC currents saturated, and the gain per uA fell
   from 45 to 26 MHz/uA across the DAC range, so Kvp moved with the DAC code. Fix: the two ports act on
   opposite edges (proportional on the falling, integral on the rising), with twice the fins on the pull-downs.

Proportional port out of headroom
   With an 8-fin LVT mirror diode from vreg, the port current stopped rising above 0.33 V of vprop. Fix: a
   32-fin SLVT diode and 16 k of degeneration (slope within 2.2 to 4.6% of its mean over +/-80 mV).

Regulator amplifier loads in triode at ss
   LVT loads put the vreg-side input device in triode, so vreg sat 132 mV above the set point and ss ran nearly
   as fast as tt. Fix: SLVT loads at 84 nm (error -3 to +1 mV at every corner).

Regulator noise 3 ps
   The 10 uA reference, copied nine times into the replica, dominated from 10 kHz to 1 MHz and the regulator's
   share of jitter was 3.05 ps. Fix: the set node filtered at 0.8 kHz (1 Mohm, 200 pF) with a switch that
   bypasses the filter for 1.4 us after en (0.52 ps at tt).

Pushing through the DAC's drain capacitance
   Ripple coupled through the DAC sources' drain capacitance into iint (22 uA/V at 100 MHz) gave 0.68 GHz/V of
   pushing at 100 MHz. Fix: 5 pF across the integral port's diode (0.07 GHz/V at tt).

Pushing at ss
   At 0.665 V and 125 C the pass device runs in triode and the amplifier's loop gain falls to about 12, so
   pushing at 10 MHz is 0.78 GHz/V against 0.3. 1 nF of decoupling met it small-signal but left vreg drifting
   7 mV over 100 ns after start. Open.

Pushing bench read vreg's settling as ripple
   A fit from 5 ns read the regulator's 1 mV settling tail as a 10 MHz tone. Fix: the fit starts at 20 ns and
   runs a nanosecond past the last whole ripple period.

Pass device in triode at ss
   At 0.665 V and 125 C the regulator's pass device had 0.22 V across it and ran in triode, and the amplifier's
   tail got 1.0 mA of 1.74, so the loop gain fell to about 12 and pushing reached 0.654 GHz/V. A pass device four
   times wider alone made it worse (vreg/vdd -12 dB at 10 MHz), because the single-stage amplifier could not
   move its gate far enough. Fix: amplifier load and pass device at the same low density (2048 and 512 fins at
   84 nm), a wider input pair and tail switch; -45.6 dB at ss.

Set node short after the start-up bypass
   With the replica at 90 uA the 200 pF set node reached only 0.40 of 0.43 V within the 1.4 us bypass, and the rest
   crept in over the filter's 200 us. Fix: the replica at ten times the current.

vprop floating in the pushing and noise decks
   Both decks tied the vprop offset source to the bias block's internal node ``centre``, which nothing drives at
   the top, so the ripple ran at 3.95 GHz and left out the ripple that vcm carries through Kvp. Fix: the offset
   source sits on vcm.

Regulator start-up with rst_n released during the supply ramp
   With vdd, vref and en ramped together from 0 V over 10 us, the bypass that en's 2 Mohm and 1 pF delay opens
   had closed again before the replica rose, so the set node was left 280 to 420 mV under the replica and charged
   through the 1 Mohm and 200 pF filter alone; 4 us after the ramp vreg was 0.048 V at tt against about 0.43 V
   (supply-ramp decks of bias, regulator, DAC, idle pump and filter with the ring as its mean current, run by hand
   at tt, ss, ff and both crossings and not committed; not rerun for this note). With en raised 1 us after the
   ramp they settled within 1 us. No requirement sets the start-up, so the circuit stands. Fix: the power-up
   order is a stated condition of the IP (README, Logic).

Regulator start-up bench never ran
   With 1 ns steps the start-up run stopped with "timestep too small" just after en's edge. Fix: 10 ps steps.

Subcircuit parameter broke the bias bench
   A ``loop_ac`` parameter on the regulator's .subckt line made the cell port reader reject the cell. Fix: no
   parameter, the stability bench sets the source's ac magnitude by ``alter``.

Chain runs read before the regulator settled
   The vco bench's chain runs read the ring 6 to 10 ns after it started, while the regulator still took up the
   ring's current (15 ns at tt, 29 at ss, 23 at ff to 0.1 MHz). The band table read up to 118 MHz high at ff and
   39 MHz at ss, and tune's code was 44 codes low at ss. Fix: the band table holds its first band until the
   regulator settles, tune measures its own settle at its band and code, and every later run waits that settle.

Secant in one transient
   Stepping the DAC code inside one run failed: the integral port follows a code step with a 13 to 34 ns time
   constant, so 4 ns after a 128-code step the run saw a sixth of it. Fix: the secant stays as two runs from the
   operating point, where the port starts at its DC value.

Bang-bang detector and integral DAC
-----------------------------------

Detector offset against a fixed threshold
   Comparing fb against vdd/2 put the flip point at +15 ps at tt, because the latch goes on integrating for about
   15 ps after the clock edge. Fix: fb is compared against a replica of the reference edge through equal chains.

Detector stuck at ff -40 C
   With the replica clocked together with the inputs, the replica ramp finished before the latch integrated.
   Fix: the inputs run two inverters behind the clock.

Hysteresis from the hold latch
   A NAND latch straight on the latch outputs loaded them by the state of early (0.79 ps of hysteresis). Fix:
   inverter buffers and a NOR latch, then a dummy gate load on the fb side (0.003 ps of offset).

RVT logic returned nan
   A nor3 of RVT devices with all inputs high failed at a tight reltol. Fix: LVT for the logic.

DAC sources failed to converge
   l=2u sources failed at about 1% of operating points. Fix: l=500n. Floating drains of switch-only units also
   failed, and LVT dump switches leaked 1.7 nA each at ss 125 C. Fix: nmos_sram dump switches.

vcm replica held I times R
   The old replica held its current times its resistor fixed, so vcm moved with temperature more than the port's
   centre does, which sits at about 5.8 uA in the port device at every corner: vcm was 13 mV above the centre at tt
   and 25 mV at ff. Fix: the replica on the port's device type and length at 2.5 uA a fin; within 3 mV of the
   centre at every corner and ff hot. A 4-fin first try found no chain operating point at tt.

DAC input diode above the copies' compliance
   The integral DAC's input diode sat at 0.454 V at ss, so its bias copy was 1.6% low. Fix: diode and mirror on
   SLVT devices, 0.39 V at ss and a 0.29% copy error.

False steps in the DAC bench
   The DAC bench's default reltol left single steps up to 0.6 LSB off, copying values through strings kept five
   digits, and the node shunt took about 0.1 LSB from each unit that is on. Fix: reltol 1e-5, copies by plot name,
   and two shunt values extrapolated to none.

TDC and output buffer
---------------------

Keeper too strong
   A capture flip-flop's slave node stuck at 0.27 V because the pass gate could not overwrite its keeper.
   The keepers were later dropped with a smaller flip-flop.

Counters too late
   Pass-gate counters clocked from node 5 stepped about 8 stages after the clock, inside the read window, and
   periods came out 146 instead of 434. Fix: TSPC toggle flip-flops clocked from node 3.

Capture bubble at tt
   The two capture clocks were 7 ps apart, so a rising node was sampled after a falling one had been cut off.
   Fix: each clock from its own NAND, within 2.5 ps.

Counter bit lost at ss 125 C
   An all-SLVT counter's bit 4 floats for about 2 ns and leaked past the threshold. Fix: LVT for bits 3 and 4.

TDC too large for the loop deck
   The first TDC had 604 devices, nearly half of the loop deck. Fix: keeper-less C2MOS capture flip-flops and
   ripple counters, 296 devices.

Buffer duty cycle
   Equal fins at each stage gave 47.7% at tt and 43.2% at ss. Fix: a 4/3 predriver with a 15/12 driver (50.6 to
   52.1%).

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

Spurious PFD pulses at ss and ff hot
   After each reset up_x and dn_x floated low for the rest of the input's high phase, and the SLVT devices
   leaked them up at 125 C. The pulse-counting bench on that PFD gave 32 extra up and 31 extra dn pulses at ss
   and 36 and 35 at ff hot over 44 periods. Fix: keepers on the x nodes and a pull-up from x on the y nodes, so
   no node floats (no extra pulse at any corner).

Reset pulse too short at ff with the real pump load
   The reset NOR took 6.5 ps for one late edge but 13.8 ps for coincident edges, because up_y and dn_y fell
   slowly through 2-fin stacks, so the shortest pulse over offsets was 24.8 ps at ff. Fix: 4-fin pull-downs on
   the y nodes, then the reset delay centred again (33.6 to 53.2 ps over the corners).

Pump idle current into vcm
   The pump steered its idle current into vcm, and vcm jumped by up to 40 mV for about 1 ns at each pulse (tt
   loop waveforms). Fix: the idle current goes to a node that a two-stage follower holds at the pump's output,
   and vcm comes from a port replica through a buffer into 50 pF (at most 1.3 mV at a pulse, ff).

Pump replica tied to the idle node
   In a static one-direction bench the follower cannot sink 155 uA, so the idle node rose and pulled the
   replica, and the mismatch reached 22%. Fix: the replica's resistor goes to the output.

Pump replica amplifier out of headroom
   A single-stage NMOS amplifier went into triode at the top of the window (3.5% nominal at ss), and a
   two-stage one lost its tail at 0.11 V on the output (worst seed 7.6% at ss). Fix: a PMOS pair of 128 fins
   (worst of 10 seeds 3.3 to 4.2%).

Pump unit 5 to 6% high
   The up bias diode's drain sat about 0.1 V from the sources' drains. Fix: the diode is 4.2 units wide.

Bias copies 6% low at ss
   4-fin LVT force and copies at 21 nm left the DAC's copy 6.1% low at ss through DIBL, and a 4-fin pair's
   threshold spread is about 10% a copy. Fix: 256-fin 252 nm RVT mirrors with degeneration under shared-gate
   cascodes (1.6% at ss, worst of 10 seeds 3.1%).

Pump switch gates loaded up and dn unequally
   up and upb drove only PMOS switch gates and dn and dnb only NMOS gates. The two kinds take their charge over
   different parts of the swing, so into the real pump up minus dn came out 3 to 6 ps short at ss and the PFD's
   net width error reached 6.09 ps. Fix: each of the four nets also carries a gate of the other kind, its channel
   on the idle node, so the charges of a complementary pair cancel (2.09 ps at ss).

Seeded pump without an operating point
   With the balance gates on the idle node, one mismatch seed of the pump bench found no operating point at ff.
   Devices split per bit fixed it but ran the tt deck past its time limit. Fix: one device a net, and a starting
   guess of 0.3 V on each idle node.

Pump sink loop unstable
   The amplifier that sets the pump's sink gates from a replica compared with out had -13 degrees of phase margin at
   tt and -22 at ff (AC loop gain broken at the replica's sink gate), because the sink gate's pole, a 10 uA diode
   against over 1500 fins of gate, sat near 20 to 30 MHz, below the loop's crossover. After each pulse it rang at
   about a third of the reference, and through the replica's 20 k it put +/-5 to 9 uA into the filter between
   pulses, about +/-5 ps a cycle in the settling run at ff. Cutting the replica resistor to 2 k stabilised it but
   left the replica without gain at ss (pump mismatch 13.9%). Fix: a 40 uA sink diode at the same density and a
   300 Ohm zero under a 4 pF compensation capacitor; 79, 88 and 69 degrees at tt, ss and ff.

Pump follower short of margin
   The pump's idle follower, two stages in unity gain with a bare Miller capacitor, had 33 to 38 degrees of phase
   margin at vcm + 150 mV and code 10 (pump_follower bench, from the closed loop, checked against a broken loop on
   a patched copy). Fix: 10 kohm in series with the Miller capacitor, 68 to 83 degrees.

Divider
-------

No DC operating point
   The TSPC nodes of the counters float at DC, so gmin stepping, source stepping and the transient operating
   point all failed. Fix: the benches start from zero with ``uic``. The loop deck uses ``rshunt``.

Held levels of the fb-clocked flops decayed at hot corners
   The Gray counter and the mod flop held q dynamically while fb was low. A held high fell to 0.40 V in 0.5 ns
   at ff 0.665 V 125 C and to 0.24 V at ss 125 C with fb at 107 MHz. Fix: static flip-flops clocked from one
   shared inverted fb (held level 97% of vdd or better at every corner and at ff hot).

Dip on the first static flop's output
   qb was taken straight from the slave's stored node, and each fb edge shared that node with a floating node
   inside a stack, a 60 mV dip (91.5% held level at tt). Fix: qb buffered from q through two inverters.

Divider bench too slow
   With the larger counters three separate frequency runs took over 10 minutes a corner. Fix: one run that
   switches the ring frequency at whole-cycle boundaries (7 to 8 minutes).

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

Search library not loaded
   A relative run folder made the d_cosim library path relative, so ngspice looked in its own library folder and
   ran with the search outputs stuck at 0. Fix: the folder is made absolute, and a run whose library does not
   load fails.

Logic bench tied to the old target
   With A_target at 0.3969 the logic bench failed six cases, because its nominal Kvp assumed the target lay at
   code 18. Fix: the bench's Kvp is derived from the target, so nominal gain still calibrates to code 18.

Second d_cosim instance held the DAC code at 0
   Beside the search's own d_cosim instance the integral path's DAC code stayed at 0, which put the oscillator
   257 MHz off and read A 15% high. Fix: the search runs take the DAC code from the preset ties and check it.

Regulator settling in the model's block runs
   From the operating point the new ring's frequency drifted 76 MHz over about 12 ns at tt, so the DAC step came
   out wrong. Fix: 14 ns of settling before each port run, with the DAC step between the two operating codes.

Biased first band reading
   The model bench's band run averaged its first segment from 0.3 ns, inside the regulator's 5 ns settling, so the
   lock band read 23 MHz high and the lock port run landed 38 MHz below 4.5 GHz. Fix: that segment is measured
   over its last 1.7 ns.

Search run too short for a slipped filter
   The calibration search run was sized from the closed form, which knows nothing of the ripple pole. With the
   ripple capacitor a decade off the search climbed from code 18 instead of falling, ran out of measurements, was
   run again in full and hit the bench's time limit. Fix: the search run holds the measurements to either end code
   and stops when done rises.

Slow search run from its reference source
   The search run's reference was a PWL source of about 78,000 corners, and ngspice's time a step grows with the
   corners of a PWL source: the first 3 us of the ss search run took 19.5 s against 7.1 s with a pulse source.
   The PWL's 7-digit times also put the edges 3.6 ps late from 10 us on, a phase step inside the search. Fix: the
   search run takes an equivalent pulse source and saves only the node its stop watches.

Measurements
------------

One bias point's noise in the ring jitter bench
   On a ring with its port at 16 times the current, one of the 12 bias points gave a pull-up switch 1e13 times its
   noise at the other points, and the bench printed 223 ps. The cause in that .noise solution is not found; the
   bench does not yet refuse such a point.

Two runs of one bench side by side
   A second ``signoff sim`` of a bench already running stops with "another run is using" its folder. Fix: a
   separate ``--out`` for each run.

DAC bench operating points from zero
   Every operating point of the dac bench starts from 0 V, with the source fins fully on while bias_p sits at
   0 V, and single codes ended in nan through every gmin step (at tt one code, at ff 13). A dc sweep from the
   neighbouring code failed where a unit's source node swings 0.3 V for 7 mV, and KLU failed more codes than the
   default solver. Fix so far: ibias and bias_p held near their working values at the start, gmin stepped by 2
   with node damping; ss and ff converge at every code, tt still fails one.

ngspice variable names in a loop
   In the control language ``$case.idle`` reads ``.idle`` as part of the name and ``$&gain_$case`` fails the same
   way, so the follower bench's per-case figures were not found. Fix: ``{$case}`` and plain vectors.

Holding resistor read as the ring's device noise
   The ring's noise deck held each node through 1 ohm and read the voltage across it as the node's noise current.
   That resistor's 4kT/R is 360 times the devices' white level, so the first estimate gave -53.5 dBc/Hz at 1 MHz
   and 47 ps free-running. Fix: nodes held by sources, the current read through a controlled source that adds no
   noise, and a test that two known resistors read back as 4kT/R.

Shared port devices added in power
   The proportional and integral ports' devices feed all six ring nodes alike, but their noise was added over the
   nodes as if independent, and taken at 1 GHz where ctrl's pole and the 5 pF on iint have cut it. Fix: their
   terms add over the nodes as waveforms, with the noise at the offset for the sensitivity's mean. The port's
   share through Kvp and through the sensitivity now agree within 0.3 dB.

Solver tolerance in the device sweeps
   A tighter ``abstol`` made the DC operating point fail at low Vgs, and pA-level currents gave gm/Id above the
   thermal limit. Fix: default tolerances, and rows below 1 nA per fin dropped from the tables.

Pending rows left after a fix
   Two clean-clone runs failed only because rows that the run met were still listed in signoff/pending (lock,
   lock_typical and loop_correction after the loop bench's new presets, model_agreement after the pump's sink loop
   was stabilised). Fix: the rows were removed from the list once the run showed them met.

CI time
-------

Block benches at their own supply
   The BBPD deck set ``.param vdd=0.7 rscale cscale cwire`` after the corner's header, and ngspice keeps the last
   definition, so its ss and ff figures were taken at 0.7 V with nominal R and C. Fix: the line is removed and the
   header's parameters stand.

Large time steps across switching edges
   With the kit's BSIM-CMG models ngspice stopped with "Timestep too small" whenever a step of 3 to 5 ps or more
   met a switching edge, and did not recover (pfd and pump_settle at 10 ps, bbpd at ff with 2 ps). Fix: a 0 A
   PWL source from ground to ground sets breakpoints every 2.5 to 4 ps over each edge, with larger steps between.
   As a voltage source on a node of its own the grid left the pump without an operating point, and as a pulse
   source it stopped setting breakpoints after some periods, so its corners are written out in full.

Pump charge scatter on a coarse grid
   A 5 ps grid over the pulses left 0.007 fC of scatter in a cycle's charge. Fix: 2.5 ps over the pulses, 0.001 fC
   at tt.

PFD pulse counts from a mean
   Counts computed as a mean times the sample count came out at 0.99999999 on 26905 samples, so 88 pulses read as
   missing. Fix: the counts are rounded, and a 40 000-sample test fails on the old measurement.

Matrix ordering in the seed sweep
   The sparse solver spent 100 s of the pump_seeds bench's 160 s nominal run ordering the matrix. Fix: KLU, with
   the same currents to 3e-8.

Prescaler transient run twice
   With ``.meas`` lines in the deck and ``run`` in its control section, batch ngspice ran the whole transient
   again after the control section ended. Fix: the measurements are commands in the control section.

NaN from the device model at coarse steps
   At steps of 3 to 8 ps over a switching edge the BSIM-CMG model returned NaN and every smaller retry failed,
   because each Newton attempt starts from the last iterate rather than the last accepted point (TDC near 3 ps at
   the capture edge at ff, divider at 4 to 5 ps at ff, prescaler at 3 ps at tt). KLU, gear, itl4, gmin and rshunt
   did not help. Fix: 4 ps combs after each en and fb edge, 3 to 4 ps steps elsewhere, 2 ps in the prescaler.
   This sets how far the digital benches can be cut.

Divider edge loop on a short run
   After a run cut short the divider deck's fb-edge loop never ended, as its measure kept failing. Fix: the loop
   stops at the vector's length.

Decks run outside signoff
   Bench decks end in ``shell sh $ROOT/veesample/cpu_time.sh``, and only signoff fills in ``$ROOT``, so the
   model bench's stage-delay run and the tests that take a bench's control section failed. Fix: the model bench
   runs a control section of its own, and those tests set ROOT.

Loaded ring runs at 4 ps
   Runs failed with "Timestep too small" when the stop time fell on a multiple of the step, and at ss vreg still
   fell 0.13 mV/ns 13 ns after the start. Fix: runs end half a step past the last segment and draw the ring's
   running load from the regulator at the operating point, so they settle within 0.1 MHz by 2.5 ns.

Retries from the failed iterate
   In every digital deck that stopped on too small a step, the first attempt failed after 100 iterations and all
   14 step cuts down to 1e-23 s failed too. ngspice's OSDI load evaluates each device at the last iterate and
   does not take the predictor, so every retry starts where the failed solve ended. A single-device scan gives
   NaN from BSIM-CMG only at 300 to 600 V across a device, so one diverging Newton solve makes it. A 1 uS shunt
   on the TDC's 118 flop nodes lifted it at 8 ps (20 ns at tt), on the stack or storage nodes alone it did not,
   and chgtol 1e-16, gear, itl4=400, newtrunc, xmu and vntol did not. The steps stay where each deck ran at every
   corner, and a fix in the simulator, restoring the last accepted solution before a retry, would lift the limit.

TDC capture outputs bare
   With no load on its 19 outputs the capture deck stopped at the en edge at 8 ps. Fix: 0.5 fF on each output, as
   the datapath reads them, and a 5 ps step without combs, which ran at every corner (6 ps stopped at ff).

Figures printed after a stopped transient
   A transient stopped by too small a step still ran the deck's control section, which printed figures such as
   capture_errors = 0 from the part that had run. Fix: every deck bench checks after each transient that it
   reached its stop time and exits with 1 if not, and a test holds every deck to it.

vco runs at ff above 4 ps
   At ff the vco bench's warm-up at 5 ps (band 0, code 0, from the operating point) stopped 131 ps in, in the
   prescaler's first clocked cycle, naming iint. The node named is only the first to fail the convergence test:
   with other shunts it named xbias.stage or vref, and without the prescaler the deck ran to its end. The
   ripple run stopped 32 ns in at 4.4 ps and 12 ns in at 4.3 ps. Fix: both at 4 ps, which ran at tt, ss and ff.

Model DAC step from the wrong band at ff
   The model bench took the DAC step from the coarse run before the band run chose the band. At ff that was band 19
   below mid code, 0.3005 MHz a code, while the loop locks in band 20 at code 1151, where the step is 0.262, so
   the integral gain was 15 to 18% high. Fix: the step is measured after the band run, in each target's own band,
   from mid code toward the target (0.2553 MHz a code at ff, lock code 1156). tt and ss were unchanged.

Coarser model runs
   The model bench's coarse band run stopped at 6 ps at ff (vref, 0.31 ns) and at 8 ps at tt, so it stays at 4 ps.
   The TDC run's stop counter never fired at first, as the XSPICE bridges and toggle flops default to 1 ns
   delays; they are set to 1 ps. A port run whose settling segment sat at -80 mV moved the port delay from 137
   to 128 ps at tt, so the segment sits at vcm and gives the vcm point. The pump as one nested DC sweep over
   every code took 66 s against 4 s for op runs, so each code has its own sweep over the offsets.

Loop bench restarted from its tuning
   Chain runs restarted from the run before them and a warm-up from the tuning's end state cut the loop bench by
   250 CPU-s at tt and 730 at ss, but at ff the settling deck's operating point went to NaN on every node: with
   the filter-load resistor at 1442 ohm it fails and at 1441.96 ohm it converges, at 10 and 20 ps alike. The
   copied ``ibias_cp`` also started the pump 0.14 V off, so vprop fell 23 mV and the ring 44 MHz. Fix: the
   warm-up starts from the operating point again, and the settling deck's operating point is searched from the
   chain's voltages (next note).

Settling deck's operating point from the chain
   With the chain runs restarted from the tuning, the settling deck's operating point at ff went to NaN at three
   of nine filter-load values from 1380 to 1500 ohm. Fix: a .nodeset from the bias and regulator nodes, vreg,
   vcm, ibias_dac and ibias_reg where the tuning's last chain run ended, which converged at all nine. ibias_cp
   is left out, as it feeds a diode in the chain and the pump in the settling deck. The warm-up still starts
   from the operating point, because from the tuning's end state the ff transistor run stopped at a reference
   edge while the BBPD's latch resolved, also with gmin at 1e-11, with gear, with 1 fC of truncation charge and
   with 2.5 ps steps.
   With the presets run from the chain's end state, the fitted oscillator moved (kvp2 at ff from -0.274 to
   -0.191 GHz/V^2), so the settling run's phase error from cycle 30 went from 4.16, 2.97 and 5.01 ps to 3.77,
   2.80 and 4.44 ps at tt, ss and ff, and the preset's static error from 15.4, 16.1 and 15.8 ps to 16.0, 15.8
   and 15.3 ps (clean-clone CI of f1362cd and of f9c718e).

Loop transistor run above 3 ps
   The lock run stopped on too small a step at a reference edge, while the BBPD's latch resolved, at 3 ps at ff
   in the restarted version, at 3.5 ps at ff and at 4.4 ps at tt on the CI's decks. 4.4 ps ran with the
   truncation charge at 0.1 fC but took 80% more time points. Fix: 3 ps stays, with little margin.

Settling run at 20 ps
   At 20 ps with 0.3 fC of truncation charge the settling run stopped at its first fb edge at tt. With 0.1 fC it
   ran at every corner and stayed within 0.008, 0.025 and 0.010 ps of the 10 ps run in every one of the 40
   cycles at tt, ss and ff, with a third fewer time points.

TDC capture above 5 ps
   The capture run stopped at ff at 1.14 ns with 8 ps, 1.78 ns with 7 ps and 1.35 ns with 6 ps, each time while
   fb held the masters closed, so breakpoints at the edges cannot carry it. A 0.01 fF node shunt and itl4=8
   did not help. 5.5 ps ran at ff with 4.6% fewer iterations, too near the 6 ps stop to take. Device load is 90%
   of the run at 4.3 iterations a point, KLU was no faster than the default solver, and looser reltol or vntol
   cut iterations by under 2% (11% only at reltol 1e-2). Fix: none, 5 ps stays.

Divider clock without breakpoints
   Pulse sources replaced by behavioural trapezoids of the same shape removed 14% of the divider's points at
   tt, but at ff the run stopped at 1.4 ns at 3 ps, because the short steps after each pulse corner carry the
   prescaler there. Fix: the pulse sources stay, and the step goes from 3 to 3.5 ps, which ran at every corner
   (4 ps stops at ff at 15 ns) and moved the held level by at most 0.2 points and the periods by 0.001 cycles.

Model search run above 20 ps
   At 35 ps the ff search read metrics of 0.140 to 0.398 for codes 18 to 14, against 0.315 to 0.394 at 20 ps. At
   30 ps it failed at code 17, and at 25 ps it stopped one measurement early. At tt, 25 to 40 ps ended on the
   right code. Fix: 20 ps stays.

TDC ring's first periods in the model bench
   With the stage delay read from the first rises, the ring's first four periods ran 0.5% long, because fb's
   first edge comes near 1 ns. Fix: the stage delay is read from the fifth rise to the tenth and the run stops
   at the eleventh.

CPU time of one bench beside others
   On a shared machine the same pump deck took 7.2 to 12.8 s and the port run 36 to 63 s, so single runs could
   not show a 10% cut. Fix: cuts are judged by time points and iterations from `rusage all`, or by the old and
   new bench run side by side as a pair.

vco ripple run above 4 ps and its window
   At 4.44 ps the ff ripple run stopped on too small a step at vref, 5.2 ns in with itl4=100 and 0.96 ns in with
   gear. A window of half the 10 MHz tone's period (50 ns) moved that tone by up to 10% in refits of the CI's
   records, with or without a drift term or an exponential settle. Fix: the step stays at 4 ps and the window is
   70 ns, 0.65 of the lowest tone's period, which moves pushing by at most 1.8%. A band-table skip of 0.15 ns in
   place of 0.25 ns moved bands by up to 0.11% at ss, beyond the table's 0.05%, so it stays.

CI time of the integral path's repair
   The hand-over runs, the integral port's lag run and the tracking check added about 20 CPU-minutes against
   the run of 0c8c654, and the clean-clone CI of 6a435a2 took 208.2 CPU-minutes against 200, with unchanged
   benches at 15 to 48% more than in that run. The acquisition gear's transistor cycles at 0.1 fC would have
   added about 20 more and the unary DAC cell about 40, so both stay out of CI (signoff/pending, ci_time).

Integral path
-------------

Segmented DAC under mismatch
   The integral DAC's binary and 64-unit segments switched hundreds of weak-inversion fins at each boundary, so
   with delvtrand of 10 mV / sqrt(nfin) the 1023 to 1024 step spanned -32.5 to +25 LSB over ten seeds at tt.
   Fix: two unary banks, 63 coarse units of 32 LSB that the search sets and 63 fine units of one LSB that the
   integral path steps, with a carry from either end of the fine bank to its middle. The logic and the model
   drive the banks' lines; the cell itself is on the branch dac-unary (see signoff/pending).

Unary DAC on one diode
   With both banks biased from one PMOS diode at 0.6 nA a fin, bias_p lagged a 10 MHz ripple on vdd by 2%, the
   DAC moved 137 nA for 10 mV and pushing read 0.477 GHz/V at tt. Fix: the coarse bank has its own diode at
   10 nA a fin, 0.134 GHz/V.

DAC bench fed for the old input
   The bench's feed resistor assumed the segmented DAC's 0.37 V input, where the unary one sits at 0.24 V, so it
   ran at 13.9 uA against the chain's 10 uA. Fix: the feed is sized for 0.24 V and the diodes for 10.4 nA an LSB.

Seeded operating points of the unary DAC
   From 0 V, gmin and source stepping failed for seeds 101, 707 and 1010 at tt, and a dc sweep of the lines
   failed Newton on 90 mV gate steps. Fix: each seed starts from the nominal state with 1 GOhm shunts and its
   unit currents are extrapolated from 1 and 2 GOhm. Only the nominal DAC is swept at every code, and its steps
   match the unit currents within 0.027 LSB at tt.

Wide d_cosim ports
   The ngspice shim has no case for a port wider than 64 bits and loses the bits above 31 of any port, and it
   orders ports by their C type before their place in the list, so a wrapper ran with pump code 16 and DAC 1045
   in place of 18 and 1074. Fix: every port is 17 to 31 bits wide and declared in list order, and the 126 unit
   lines pass as six 21-bit ports.

A bridge for each unit line
   With one bridge a line the model's default lock run took 54 CPU-s against 4.6 s for the old 11 code bits.
   Fix: the lines add their weights on one real event node (d_to_real into real_to_v at a gain of 1, since any
   other gain held the unscaled value until the first time step near 1 ns), 4.57 s.

Logic bench reading every line
   Reading the 126 lines every cycle took the logic bench from 81.9 to 107.5 CPU-s. Fix: the lines are read
   only when one changes, and must form a thermometer code.

Vote counter too narrow
   TRACK_VOTES of 128 in the 6-bit vote counter wraps its threshold to 0. Fix: the counter is 9 bits, signed.
   The logic bench's rail case then needed 110k cycles to walk the DAC to its rail, so it locks near DAC 502,
   raises the frequency by 1% and allows 44000 cycles.

Integral path as a pure integrator
   model/linear.py took the linearised bang-bang path as an integrator at the budget's 2.59 ps, with no port
   pole and no decision delay. With the port's measured lag and a delay of 16 cycles, fitted to a behavioural
   run, 16 votes a step gave 2.2 dB more peaking than the held loop at half the detector's error, and 31 votes
   about 0.9 dB. Fix: the pole and delay in the model, the detector error from the ring's estimate, 128 votes a
   step in tracking (0.12 to 0.15 dB) and A_target 0.3439.

Tone transfer under a wandering reference
   With a plain window the tones' transfer was off by up to 13% at 1 MHz, and the two tones about -3 dB gave
   5.83 to 8.09 MHz over the quarters of one 8000-cycle run. Fix: first differences under a Hann window, the
   reference's measured edges, and a quadratic in log frequency over the tones from 4 to 12 MHz (6.94 to 7.44
   MHz over the same quarters).

Model edges on the time step
   Bridges pass a crossing at the first time point after it, so every error of the model's 200-cycle step after
   the first few was a whole number of ps and the detector decided on the same grid. Fix: ref and fb are read
   at interpolated crossings, and each reference edge carries time points 10 fs either side of its decision.
   XSPICE raises a flop's 1 fs delays to 1 ps and adds them to clk_delay, so the tick lead counts 3 ps of flop.
   wrdata repeated its 9-digit times below 1 fs, so the edges are written as a binary record.

Lost fb edges in the controller's d_cosim
   At tt pll_ctrl left TRACK for its band search at cycles 353 to 391, because d_cosim missed fb edges within
   tens of fs of ref and counted an fb error. Fix: the controller's fb passes through a quarter-period delay in
   the hand-over deck. The hand-over run at ss then sat 4 codes from DAC_HIGH and restarted on the rail, so its
   codes are placed 8 inside the window from where the model's step comes to rest.

Transistor cycles in the acquisition gear
   With acquire on, the ten locked cycles stopped in "timestep too small" at the default 10 fC, at tt on the
   eighth reference falling edge and at ff as the BBPD resolved. itl4 of 40, xmu of 0.4 and gear did not help,
   and a reference falling at 45% ran at tt and ss but stopped at ff. At 0.1 fC they ran at every corner at 1.5
   to 1.7 times the CPU time, about 20 CPU-minutes a CI run. Fix: CI runs the cycles in the tracking gear, and
   the acquisition gear's runs are recorded by hand (signoff/pending).

Settling run cut at cycle 40
   The lock row's settling run ended at cycle 40 while its error still moved 0.6 ps a cycle. Fix: the run is 56
   cycles and the row counts from cycle 30 to the error's first turn after the hand-over. The gated-off TDC in
   the settling deck gave way to its two fb gates (296 of the deck's 630 devices), 326 to 165 CPU-s at tt with
   every cycle within 0.005 ps.

Hand-over at the window's low end with 128 votes
   At ss the acquisition gear's limit cycle spanned codes 204 to 229 about code 216, and the hand-over left the
   code at 206, under DAC_LOW. A tracking step then takes 128 cycles, so the code stayed under the window for the
   rail's 255 cycles and the search restarted (clean-clone CI of f121047). Fix: the hand-over runs settle 16
   codes inside the window. The rail's count against the tracking step is listed in signoff/pending.
