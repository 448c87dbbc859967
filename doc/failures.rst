Design failures
===============

Each entry is a failure met while the blocks, the loop, the logic and the model were brought up, with its cause and its fix. Runs of blocks and of the loop were on the schematic, the logic's on RTL and the model's on the behavioural model. The block notes in doc/blocks/ and doc/model.rst give the detail.

Loop
----

No feedback edge in the ten-cycle run with the regulated ring
   The transistor loop decks held pd high for 4 ns and placed the step 4 ns later, which suited the header ring. The regulator starts in 36 to 59 ns from pd and then bypasses its filters for 200 ns, so at tt the align run saw no feedback edge after 8 ns. Fix: a deck whose ring has the regulator keeps pd low from the start, with vring and the regulator's filter nodes at the vco's operating point for the preset band and vctrl. The ten-cycle run's last errors then grew from 5 to 17 ps to 58 to 125 ps, which points to a ring not yet settled at the step; its counts and first correction hold.

Transistor loop did not start from a DC operating point
   The operating point failed (gmin and source stepping, then "timestep too small" at the reference driver). The ring and the TSPC dividers have no stable DC state, so the solver has nothing to converge to. Fix: the loop bench starts with ``uic``, ramps the supply over 0.5 ns, sets vctrl and the filter's capacitor node by ``.ic`` and holds pd high for the first 4 ns, so the bias settles and the ring starts from its parked state.

Loop run too slow with a 2 ps step cap
   At a 2 ps maximum step the transistor loop took 42 s of CPU for 10 ns, which projected to 28 minutes for 400 ns, close to the 30 minute limit. The cap, not the circuit, set the step. A 5 ps cap changed the 6.8 GHz period by only 0.1 %, but at ff_cold it stopped every run with "timestep too small" within 0.3 ns of pd falling, and 4 ps stopped 1.2 ns after it. Fix: a 3 ps cap, and a start that reaches lock sooner (next entry), so a run is 250 ns. The loop bench then took 1078 s of CPU at tt, 1077 s at ss_hot and 1091 s at ff_cold on one thread (``build/venv/bin/python benches/loop.py --corner X`` by hand, with other runs sharing the machine), so every corner runs the whole transistor loop and none needs the two-run form.

Large disturbance at the start of the loop run
   With the reference started 4 ns after pd fell, the PFD saw feedback edges alone and pulled vctrl down to 60 mV before the first reference edge, and settling took about 350 ns. Fix: a short alignment run finds the first feedback edge after pd falls, the main run puts the first reference edge 200 ps after it, and hold keeps the pump off until just before that edge. The loop then settles within about 200 ns.

Model error set by the start, not the model
   Hold was released a fixed 200 ps before the first reference edge, so with fb leading the transistor pump missed most of the first DOWN pulse that the model's pump delivered in full, and a step with fb lagging failed the start check. Fix: the reference runs with the pump held off, hold falls 1 ns before the earlier of the two first edges, the step is placed 4 ns clear of pd, and the model runs on the step the transistor PFD saw, measured at its input (the reference driver adds 6.4 ps at tt).

Step placed 36 ps off at ss_hot
   The align run had a reference of arbitrary phase, and the pump in hold still moved vctrl by an amount set by the PFD's pulse widths, so the main run's step differed from the aligned one by up to 36 ps. Fix: a second align run with the main run's own reference places the step.

Settling run read a 70 ps static phase error
   The model oscillator's fb edge took about 280 ps, and the transistor PFD switches well above vdd/2, so the fitted oscillator's fb read late. Fix: the settling run sharpens the oscillator's fb edge (sharpness 200).

Settling run stopped at the first reference edge
   With steps above 3 ps the settling run (transistor bias, PFD, pump and filter with the fitted oscillator) stopped with "timestep too small" at the first reference or pd edge, from 10 ps at tt and from 5 ps at ff_cold. Gear integration, other solver options and a grid of breakpoints did not help. First fix: a 3 ps step cap, which set its CPU time at 1 to 2 s per simulated ns.

Settling run too slow for the CI budget
   With the 3 ps cap the two settling runs took 800 to 2,000 s of CPU a corner. Three causes lay under the earlier failure: the compiled oscillator bounded its steps only before fb's rising edges, so a 20 ps step struck its falling edge blind (ff_cold stopped at 6.05 ns, on an fb fall); the trapezoidal rule rang on the bench's sub-picosecond poles (a static control through 1 kOhm onto its wire load, and the middle node of the pd driver), which the solver named as the trouble node; and the default charge tolerance let steps grow across the PFD's pulses. Fix: the oscillator bounds its steps before both fb edges, and the settling run drives its static controls straight from their sources and takes Gear's second order with a charge tolerance of 1e-16 C. At tt it read the same lock as before with steps of up to 20 ps (static phase error 0.51 against 0.36 ps, model error 4.65 against 5.01 %, in a third of the CPU) and of up to 10 ps (0.46 ps and 4.65 %, in half the CPU).

Settling run stopped now and then at 20 and 10 ps
   With those fixes the solver still stopped at ff_cold: in one run at 8.2 ns with 20 ps steps, in another at 60 ns with 20 ps and at 92 ns with 10 ps, each time naming the pd driver's middle node, and the same deck passed at 20 ps with a shorter stop time. No node-level change held (a capacitor on the drivers' middle nodes, pd and hold straight from their sources, a larger gmin). Fix: the settling run steps up to 10 ps, and a run that stops with a time step too small is repeated at half the step, twice at most; the stopped run's log is kept under a new name.

Behavioural loop drifted away from the preset
   The behavioural filter named its capacitor node differently from the transistor filter, so the ``.ic`` on that node missed it and C1 started at 0 V. Fix: the same node name (zero) in both.

Static phase error read from the settling tail
   The loop bench took the mean of the last 16 errors after a fixed 250 ns, while the tail still decayed, so at tt the same loop read 0.78 ps after 250 ns and 0.35 ps after 400 ns. Fix: the bench calls the loop settled only when a line fitted to the last 16 errors changes by less than 0.3 ps across them, takes its run length from the model's settling on the same step, and repeats an unsettled run 1.5 times longer, at most twice.

Behavioural loop's phase error moved in steps of about 2 ps
   The bring-up stand-ins' bridges place edges to within one time step (3 ps cap), so a 250 ns run read a 2.5 ps change over its last 16 cycles and failed the settled test. Fix: the rerun, which settled at 375 ns, and a ``--tmax`` option for a finer step.

Last reference edge paired with the wrong feedback edge
   A reference edge in the last nanosecond of a run has no feedback edge after it, so it was paired with the previous one and read about -4 ns. Fix: reference edges in the last nanosecond are dropped.

Ring bias started at vdd in the transistor loop decks
   Under ``uic`` Cib (1 pF from ib_vco to vdd) had no initial condition, so ib_vco started at vdd and the regulator's mirrors were off for about 40 ns. The ten-cycle run's ring ran 0.88 to 2.06 % fast and the power row read 1.218 mW instead of 1.316 mW at tt, while the run's checks passed. At ss_hot a lone fb edge also left a DOWN pulse standing through the hold, which pulled vctrl 11 mV below its lock point. Giving every named node its operating point under ``uic`` was not enough, because the devices' internal nodes still started at 0 V and the kick dropped the pump's bias loop into its off state (ib_cp near 0 V). Fix: the decks start without ``uic`` from an operating point found with the filter, the PFD, one ring node and the dividers' state held, the reference pairs every fb edge from the first, and the ring and vctrl are checked before hold release (doc/loop_corners.rst).

Pump and PFD
------------

Pump bench stopped at the ss_cold crossing
   The offset run stopped with "timestep too small" 0.63 ns in, and ngspice named the bias block's power-down node, which was only the first node of the matrix; pd is low and nothing switches before 1 ns. The cause was the PFD. With both clocks low nothing sets its flip-flops, and at ss_cold the operating point, reached by gmin stepping, left both keeper latches at mid-rail (0.32 to 0.33 V). They regenerate in a few ps, inside one 50 ps step, and the solver failed. Fix: every deck that drives the PFD from the pump bench's deck builder starts both flip-flops cleared by ``.ic``. No block changed. The pump rows then held at all four crossings (``build/venv/bin/python benches/cp.py`` at each crossing, by hand, on the committed ring of commit 85ee806).

DOWN tail 8 % low
   The weak PMOS switches left the tail's drain far from its diode's. Fix: 12-fin slvt switches and cascoded tails and diodes.

Regulated cascode offset of 8 to 10 mV (about 3 % of current)
   The first cascode amplifier had a gain of about 3. Fix: a five-transistor amplifier with a cascoded load and sram-threshold inputs.

UP turn-on of 55 ps
   The parked cascode gate slewed slowly. Fix: no parking switch, 40 uA amplifier tails and a 0.4 fF kick capacitor from the switch drive (31 ps at tt).

Longer channels did not improve output resistance
   At l = 40 to 80 nm the pump devices showed the same or higher output conductance in these models. Fix: every pump device is at l = 20 nm and matching comes from cascodes and repeated units.

PFD operating point gave NaN at ff_cold
   The l = 40 nm rvt keepers caused it. Fix: l = 20 nm keepers.

Pump bench stopped with "timestep too small" at the edges
   Fix: breakpoints 1 ps apart around each edge and a 50 ps step cap between them.

Detector gain 1.6 times the pump current
   The PFD's keepers were fed from the rails and fought the reset pull-down, so a flip-flop set just before the reset cleared later than one set long before, and the leading pulse grew about 0.96 ps per ps of phase. Near lock the net charge per cycle was 65 uA against 40.6 uA DC at tt, and the model's loop gain read 60 % low. Fix: every keeper hangs from a node that the reset cuts off (pump bench, detector gain 37.9 uA near lock at tt, 0.93 times the DC current).

Dead zone after the keepers were gated
   The keeper fight had been part of the reset delay, so with the keepers gated the UP/DOWN overlap fell to 25 ps, shorter than the pump's turn-on at the slow corner. Fix: the reset goes through a single-fin NOR pull-up and two inverters, which brings the overlap back to 41.7 ps at tt and 57.0 ps at ss_hot.

Mismatch run gave the same draw for every seed
   ngspice keeps the first ``.option seed`` it reads, and the corner header already sets one. Fix: the mismatch bench includes a copy of the header without that line and sets its own seed.

Unity-gain frequency near 20 MHz with the measured ring gain
   The ring's gain is 5.1 to 9.3 GHz/V at the lock points, about twice the plan's, so with 40 uA and 8.5 kOhm the crossover sat at 13.3 to 19.2 MHz with 49.3 deg of margin at worst. Fix: R1 halved and both capacitors doubled (4.25 kOhm, 13.5 pF, 1.12 pF), which keeps the zero and pole and leaves the pump untouched.

Oscillator
----------

Regulated ring's reference moved with vdd
   The first reference mirror of the regulated ring ran from vdd, so vref moved 8 to 31 mV for 70 mV of supply and its NMOS devices sat in triode. Fix: the reference runs from vring, which the regulator holds (doc/attempts/regulated_ring.rst).

Regulated ring latched at vdd
   An NMOS offset device with its gate at vref was either too weak or latched vring at vdd. Fix: its gate on vring, one fin, as a positive loop with gain below one.

Regulator's amplifier had a gain near 2
   Its mirror load went into triode with the pass gate within 0.15 V of vdd. Fix: wide slvt loads.

Regulator peaked and rang at about 18 MHz
   With 200 pF on vring and no zero the loop had 24 to 27 deg of phase margin at tt and rang for more than 60 ns. Fix: eight times the amplifier current and 10 Ohm in series with the vring capacitor, which gave 68 to 95 deg over the CI corners.

vco bench could not settle on the regulated ring
   The bench stepped vctrl by 50 mV with about one ring cycle to settle, and vring falls only as fast as the ring discharges its capacitor, about 15 ns a step, so the band map read "fewer than three whole cycles" or "frequency still moving". Fix in the bench: every window is judged and a run that moved is repeated with its settling doubled, the probe's points run from their own operating points, and the drift check's points are runs of their own. The regulated ring itself stays out of the block.

rstb edge stopped the regulated ring's runs
   A 20 ps rstb release edge in the ring's load made ngspice stop with "timestep too small" at the rstb source. Fix: the bench's rstb, band and vctrl edges take 100 ps.

Fourth regulator's first stage on vring did not start
   Run from vring, so that its loads would not follow vdd, the first stage had no current with vring at 0, the pass device stayed off and the operating point landed at vring = 0 even with vring set to 0.5 V as a starting guess. Fix: the first stage runs from vdd (next entry for its ripple).

Fourth regulator's rejection stuck near 33 dB at ss_hot
   The first stage's outputs follow vdd (0.88 V a volt at 10 MHz), so did the second stage's tail node, and the tail's own output conductance turned that into about 90 uA a volt of tail current, a third of which the pass device copied 16 times. More loop gain did not help, since the ripple entered ahead of it. With an ideal tail the rejection rose by 11 to 12 dB. Fix: a cascoded tail (a long, wide slvt cascode on a replica bias), wider pair devices so the tail node keeps room for it, and a 400 kHz filter on the tail and cascode gates, which the tails' Cgd no longer disturb (42.8 dB at ss_hot, top of the range).

Fourth regulator's tail bias carried 6.5 % of the supply ripple
   The tail nodes follow vdd through the first stage's loads, and with the tail gates behind 10 kOhm and 2 pF their Cgd carried the ripple onto the gates (ss_hot, 10 MHz). Fix: 1 kOhm and 20 pF, worth 1 to 2 dB of rejection.

Fourth regulator started 12 to 22 mV low
   While the reference filter was bypassed, the bias diode ran at nine times its current through a 16-fin PMOS switch that carried only about 0.24 mA, so vbn sat 36 mV low, and the filter then crept back with its 2 us time constant (vring 11.9 mV low at tt and 22.0 mV low at ss_hot 400 ns after pd fell). Fix: a 128-fin switch. vring now ends 0.3 to 2.9 mV from its operating point.

Fourth regulator's start-up stopped at ib_vco
   When the filter bypass ended, the 192-fin fast-charge mirror switched off and its Cgd kicked the mirror gate node ib_vco, which only a 3-fin diode holds, and ngspice stopped with "timestep too small" there at tt and ff_cold. A 1 pF capacitor from ib_vco to vdd cured it on the design, but the start-up still stopped at tt with the pass device of the planted fault, and 5 pF stopped it at ff_cold. Fix: 1 pF, and the switch's gate driven through 20 kOhm and 0.2 pF, so the branch turns off over a few nanoseconds.

Fourth regulator's loop gain read negative at low frequency
   The first break was at the amplifier's input alone, while the reference's mirror still ran from vring, so its own loop through vref stayed closed with a gain near 9 and the bench read a loop with a right-half-plane pole. Fix: the reference runs from the vsense input too, so the break opens every path back from vring.

Supply-pushing fit read a 20 MHz component as the tone
   Over one tone period a fit of a line and one sinusoid let the tone's second harmonic leak about 70 % into its amplitude, and the two-tone run's mixing products read as a carrier still settling. Fix: the fit carries the tone's harmonics, the sum and difference of the tones and a term that alternates from cycle to cycle (div4 loads alternate cycles differently).

Band map still moving with the regulator in the block
   The vco bench gave each step of vctrl one ring cycle, which suited the header ring, but vring follows a step of its reference at the regulator's closed-loop bandwidth. At ss_hot a 0.05 V step left the ring 0.9 % short 5 ns later and 0.2 % short 10 ns later, and every run stopped with "frequency still moving". Fix: the sweep holds vctrl and steps the band, whose load change the regulator takes in about a nanosecond, and settles 12 ns after each step of vctrl and 20 ns at the start of a run.

Drift run judged a step of vctrl with a band's settling
   With the band stepped at each control level, a drift run's first point at a new level could change band and vctrl together. The schedule took it as a band change and gave it 1 ns, so at 0.665 V and -40 C the ring was still 2.2 % off across its window, and the run failed after two doublings. Fix: any point whose vctrl moved takes the step's settling.

Band overlap of 2.7 % at ss_hot with the regulated ring
   The regulator spans 46 to 49 mV of vring over the control range, so each band tunes by 21 to 28 % (ss_hot), where the bank's step between bands 0 and 1 was 17.8 %. Widening vring's span by taking current from the fixed share and giving it to the V-to-I pushed the reference's inputs and the first stage's tail towards triode at the bottom of the range (20 dB of rejection and 32 deg of phase margin at ff_cold). Fix: a bank unit of 6.3 fF in place of 8.4 fF, with switches scaled to match, which gave 6.7 % at ss_hot. The slowest band still reaches 4 GHz at ff_cold.

Gain fell to 0.6 of its peak at vctrl = 0.45 V (ss_hot)
   The V-to-I mirror left saturation. Fix: a longer (80 nm) and larger diode and mirror.

Tuning range lost at the hot corners
   The V-to-I offset current came from ib_vco, which rises with temperature (6.4 uA at ss_cold, 16.5 uA at ff_hot_low), and cut the fine range to +-9 %. Fix: a copy of the tuning PMOS sets the offset, and the ring takes no current from the bias block.

4 GHz out of reach at ff_cold
   Band 15 started at 4.32 GHz. Fix: a weaker header and a larger unit capacitor (band 15 now starts at 3.57 GHz).

ck duty cycle of 60 %
   The first buffer stage switched above mid-swing. Fix: 8 NMOS fins against 2 PMOS fins.

Frequency drifted 0.5 % for 1 ns after a band change
   The switched-off capacitor nodes float and take time to settle. Fix: the bench waits 2 ns after each change and fails if a window's period moves by more than 0.6 %.

Timestep too small at the start of the slow band groups
   Once ck drove the real div4 and outmux, slow code groups stopped with "timestep too small" between 0.2 and 2.5 ns into the run, naming node band0, which was only the first free node in the deck. Steps of 3.8 ps and more strode over ck's 5 to 6.5 ps edges into the mux's clock inverters, and Newton then failed at any step. Retrying at half the step made the sweep three times slower. Fix: every step is capped at 2.5 ps, and the sweep's transients take the bias block's ib_vco sink current from one operating point of the bias block and the ring together, because the ring uses ib_vco only on its input diode. The tt sweep now takes 238 s with no retry.

Settling check tripped at tt_cold_high
   div4's first stage loads alternate ring cycles differently, so successive periods differed by 0.7 %. Fix: the check compares pairs of cycles over 4.5-cycle windows.

Bias
----

Operating point failed in power-down
   Three stacked pull-ups gated by pd left two nodes floating. Fix: one long pull-up gated from vss and a small pd switch.

"Timestep too small" right after pd fell
   A strong kick device, a pd-gated device coupling the core below ground and a 4-fin divider switch. Fix: a 1-fin 40 nm kick device, the rearranged pull-up, and a 1-fin switch on a 2 MOhm divider.

Sink read 10.9 uA at ff_cold
   The core node sat at 0.3 V and the kick device leaked. Fix: more sense fins and a weaker pull-up.

vmid started 15 to 30 ns late
   The amplifier output slewed slowly. Fix: an 8 uA tail.

Filter slow to come down from 0.45 V
   The vmid buffer could sink only its 10 uA pull-down, so after preset vctrl took 173 ns and the C1 node 271 ns to reach vmid. Fix: a PMOS follower that sinks, driven through an rvt level shift, beside the NMOS one, and preset gates on both filter nodes. The filter now settles within 81 ns at the worst corner.

rvt preset gates too slow at ss_hot
   They are 19 kOhm a fin there. Fix: lvt gates, which leak under 0.1 nA a fin at ff and 125 C.

Output mux
----------

Operating point failed at ff
   With the ff models the starting operating point came out as NaN on every node, depending on trivial deck changes, and was traced to the latches. Fix: the mux bench ramps both supplies from zero over 100 ps.

The runt fault was not caught at first
   A 1 GHz bypass clock is exactly a sixth of 6 GHz, and its edges fell within a few ps of ring edges, so a mux that passed both clocks merged their pulses instead of making runts. Fix: the bench places the bypass edges in the ring's low half.

Sizing tables
-------------

Inverter-chain deck hit a singular matrix at its operating point
   Sixty free-running chains have no unique DC state. Fix: a ``.nodeset`` that puts each chain in its settled state.

Divider
-------

Divider headroom read from the top of the search
   The old search bisected a fixed range, so it returned grid values and the top of the range when nothing failed (394 % at three corners). Fix: the search climbs in steps of 1.25 until N = 16 miscounts, bisects, and fails if nothing fails.

Logic
-----

pd while the ring still drove the output
   Clearing enable a few cycles after lock let the stop sequence act on an on_byp value from before sel rose. Fix: on_byp is trusted only from the third cycle after sel rises, in the sequencer and in the loss-of-reference path.

A stuck bypass side never let go
   If the bypass side is still enabled when its clock stops, the mux never reaches the ring. Fix: if on_byp stays high 64 cycles after sel falls, rstb is pulsed low for one cycle, after a bypass side that is still clocked at 8 MHz or more has had two falling edges to let go by itself.

A one-bit reference beat aliased at half rate
   A toggle as the reference beat reads as unchanged when fb runs at exactly half the reference. Fix: a two-bit Gray beat, later replaced by the edge counters below.

Loss of reference flagged too late
   The fb domain watched a reference beat through two synchronizer flip-flops, a last-value register and four unchanged compares, about seven fb cycles. Hold rose 8.1 fb cycles after the last reference edge in ref_stop_low_short_n16, and a reference missing three or four edges was not flagged at all, so the pump ran DOWN and vctrl fell to about 0.15 V. Fix: the reference clears two fb-edge shift registers directly (one while it is high, one while it is low), and the fifth counted fb edge flags it, 4 to 5 fb cycles after its last edge, with no synchronizer latency in the count.

Possible hang on a reference loss during a start
   Found by reading the logic, not by a test. A loss during the start, while the loss state was held clear, could leave the sequencer waiting. Fix: the clear is a two-cycle pulse, and a loss seen from the start's fifth cycle sends the sequencer to its stop state.

Model
-----

PFD pulses about 1 ns long
   XSPICE's d_dff adds its own rise and fall delays, 1 ns by default, to the clock and reset delays. Fix: every delay is given explicitly.

Sub-picosecond flop delays ignored
   XSPICE refuses delays under 1 ps with only a warning. Fix: the model's runner fails on such warnings, and the flops use 1 ps.

The logic never saw on_byp
   The logic's outputs shared node names with the PFD and mux bridges, and a digital node with two drivers silently resolves to unknown, so the logic always took the 16-cycle timeout with rstb low. Fix: the logic has node names of its own.

vctrl started at 0 V
   The vmid integrator had no DC path, so the operating point fell back to gmin stepping and dropped the ``.ic`` lines. Fix: a leaky integrator.

A 153 ps runt when the ring restarted
   d_cosim evaluates only on input events, so pd stayed low until the first reference edge and the ring ran briefly, leaving a stale mux request. Fix: rst_n falls 2 ps into the run.

Static phase error of 1.8 ps in the model
   Pump edges taken at their half-current points misplaced the pump's charge. Fix: the edges are widened to each pulse's charge, which brought the model to 0.50 ps against the pump bench's 0.81 ps zero-charge offset.

The lock-detector fault went unseen
   A 23 % frequency step, needed to put band 5 at 1 % fast with vctrl at its limit, tripped every lock detector in its first window, the faulty one included. Fix: the logic bench ramps the ring over 500 cycles, so the loop tracks until vctrl passes its limit.

Runts at 6 GHz in the model's output
   The model's mux places each ring edge on the next 20 ps step, so at N = 24 the ring's own pulses read 65 to 73 ps. Fix: the logic bench's runt cases run at N = 16, and the 6 GHz runt row stays with the transistor mux bench.

Noise budget
------------

ngspice gave no noise of each device
   The noise analysis printed totals only. Fix: a summary count of 1 on every noise line, and a device total is any vector that extends no other by an underscore.

Ring thermal noise read four times too high
   Supply noise reached node a through the ring's PMOS devices and was counted both there and at the supply. Fix: node a counts only the ring and bank devices, and every other device counts at vring.

ISF fits drifted on the regulated ring
   Its regulator rang at about 25 MHz with 3 mV on vring, so the period drifted between kicks and the fits left 25 to 1300 fs of residual. Fix: a parabola before and after each kick, 1 fC kicks, and kicks with outlying residuals dropped, at least 20 kept.

The regulator's devices left out of the vring source
   With the regulator a subcircuit inside the vco block, its devices are two levels deep in the noise output (n.xvco.xreg.npass), and the budget read only one level, so the regulator and reference sources would have read zero. Fix: the budget reads the vco block and the subcircuits it instantiates, maps every heading to a source or fails, and fails on a device in the noise output that the netlist does not have.

Supply-tone run stopped at the ring's power-down inverter
   The tone sat on the vco's supply, which also feeds its pd inverter, and the run stopped with "timestep too small" there. Fix: a 2.5 ps step cap, and a retry at half the step.

Logic flow
----------

The STATUS read of ref_lost missed the flow's setup check
   The first constraints gave reg_rdata the register port's 800 ps output delay and bounded every path from fb to ref at 1000 ps, so the STATUS read of ref_lost, taken straight from the fb domain, had 200 ps to reach the port and missed by 105 ps at the slow corner (flow bench by hand, routed layout). Fix: that read gets the crossing bound on top of the output delay, 1800 ps in all, and its worst path then took 395 ps.

ISF run with too few clean kicks
--------------------------------

In the sign-off run of commit 81244cd the model bench at ss_hot stopped its jitter budget with "only 19 kicks have clean fits, 20 are needed". The ISF runs had gone from 200 to 100 steps a cycle to save CPU, and at N = 16 the solver's own error spoiled the parabola fits around five of the 24 kicks. The kick run is now repeated once at 200 steps a cycle when too few fits are clean, with the first run's log kept as isf_n16_unclean.log. By hand at ss_hot (runs/final_fix/model_ss_hot) the repeated run gave 3.043 ps of jitter, and the bench took 394 s of CPU.

Regulator ringing with the reference current lowered when cold
---------------------------------------------------------------

In a band-drift study on a scratch copy of the vco block (doc/attempts/band_drift_3.rst), the reference's fixed and tuning currents were scaled with temperature and pinned to their built values at 125 C, so at -40 C they fell to 0.44 to 0.62 of the built ones. At 0.735 V and -40 C, after the drift run's step to vctrl = 0.45 V, the regulator rang at about 105 MHz and the ring's frequency swung by ±0.07 % with no visible decay over the last 35 ns of the run, so the vco bench's drift check stopped at ss_hot because its window never settled. Started at its operating point with no step, the same point swings by only ±0.025 % (±0.037 % on the built block), so the step excites a lightly damped mode. Fix: the shares are pivoted at 25 C (doc/attempts/band_drift_2.rst), where the cold currents stay at 0.66 to 0.81 of the built ones and every drift run settled, though one window at -40 C and 0.735 V still needed its settling doubled at each corner. The regulator bench was not run on the pinned copy, so its phase margin there is not known.

Regulator start-up, mismatch margin and supply step
---------------------------------------------------

The ring misses 0.1 % of its settled frequency long after the bypass
   The regulator bench now reads the ring's frequency from vring at 6.7 % per 10 mV and waits until it stays within 0.1 % of its value at the operating point. At commit 98254da (schematic, runs/bench/regulator_X by hand) it takes 171 ns at tt and 1.73 us at ff_cold, and at ss_hot the bench's 4 us run still ends 0.56 % slow, so its figure is left out; a 10 us run of the same deck at a 1 ns step settles at 9.1 us. At ss_hot the ring is 2.56 % slow at the end of the bypass (224 ns after pd) because vbf ends it 9.3 mV short and then creeps up with the 80 kHz filter; at ff_cold vring overshoots by 0.5 mV (0.36 % fast at 200 ns) and comes back with about 1 us. Cause: the NMOS bypass switches and the filters' 0.4 and 2 us time constants (R-26). Not mended yet.

The pass device's margin is negative at three sigma of mismatch
   In the regulator_mc run at commit 98254da (20 seeds, vctrl = 0.45 V, schematic) vring moves by -10.7, -7.2 and -18.2 mV on average with 50.4, 46.9 and 59.3 mV one sigma at tt, ss_hot and ff_cold, and the pass margin less three sigma is -20.0, -73.6 and 16.6 mV, while the worst seed keeps 59.7, 4.0 and 112.2 mV. Cause: every matched device of the regulator is a single instance (R-17). Not mended yet.

The ring stays 0.13 % slow 200 ns after a 35 mV supply step
   In the vco bench's supply-step runs at tt (commit 9d81a6d, schematic, runs/bench/stepD_tt_5ps, band 5 from the tuning table of the sign-off run of commit a4a9463) the ring is -0.132 % off 200 ns after the step down at vctrl = 0.45 V and -0.073 % at 0.2 V. At 0.2 V it is still falling by 0.0033 % in 20 ns when vdd returns, so the step back up reads only +0.004 % there (+0.090 % at 0.45 V). The same runs read -0.147 and +0.085 % at 0.45 V and -0.045 and -0.014 % at 0.2 V at ss_hot (runs/bench/stepD_ss_hot), and -0.110 and +0.081 % at 0.45 V and -0.080 and +0.023 % at 0.2 V at ff_cold (runs/bench/stepD_ff_cold, 3.5 ps steps). Cause: the regulator's bias mirrors carry vdd into its tails and its reference (R-27). Not mended yet.

PTAT share of the reference slows the regulator's start-up
   In the band-drift study's transistor fixed share (doc/attempts/band_drift_4.rst, scratch copy, regulator bench of commit 98254da) the PTAT copy reaches the fixed sink through its own 80 kHz filter, whose node sits 0.6 mV below its diode when the 200 ns bypass ends. The ring then takes 908 ns to come within 0.1 % at tt (171 ns on the built block), and at ff_cold the solver stops 1.2 ns after pd falls. A PMOS beside the bypass switch made it worse (2222 ns at tt). Not mended yet.

Regulator, fifth attempt
------------------------

These came up while the fifth regulator was built on scratch copies (doc/attempts/regulated_ring.rst), before it went into the block at commit 0fe23a1.

The start-up kick fed vdd into the reference at ff_cold
   With vref at 0.25 to 0.28 V, the lvt sensor of 4 fins could not pull kg down against Nsup, so Nkick stayed on and passed about 2.6 uA from vdd into vref. Rejection at 10 MHz fell to 26 dB and the DC line regulation at vctrl = 0.2 V to 26 dB (regulator bench at ff_cold, a scratch copy). Fix: an slvt sensor of 16 fins, which holds the kick off at the lowest vref.

Turning off the filters' fast-charge branch disturbed them after the bypass
   Opening the eight-times branch lifted its drain and pulled ib_vco up by about 50 mV through its cascode's gate, so vbn fell by up to 80 mV for a few ns after the filter switches had opened. vbt ended 1 mV low and the ring was 0.25 to 0.8 % off 200 ns after pd, settling over microseconds (regulator bench at tt, scratch copies). Fix: the branch is gone. The bias branch's 160 uA charges the three filter capacitors within the bypass, through transmission gates of 64 fins a side, since 8-fin gates left about 30 ns of RC on vbf.

Start-up runs stopped on a time step too small at ib_vco
   With 12 to 32 fins on the pd switch of vbn, or 1 pF on Cib, the regulator bench's start-up run stopped 0.1 to 1.3 ns after pd fell at one or more of ss_hot, ss_cold, ff_cold and ff_cold_slowpass, and with the switch removed the vco bench's power-down operating point did not converge, since vbn floats when the bias block stops. Fix: a switch of 2 fins at l = 80 nm and 0.2 pF on Cib, with which the run starts at the three CI corners and the four crossings. The solver's reason is not known, so a change to the bias branch needs the start-up run at every corner and crossing again.

Mismatch seeds latched the amplifier
   With 4 units a side in the first stage's inputs and a single diode for the pass device to mirror, 1 to 3 of the 20 seeds of the mismatch run at tt and ss_hot settled with one first-stage output near vdd. The second stage's tail node then followed that output up, its pair lost its drain room, and vring sat at 0.30 or 0.61 V (least pass margin -68.7 mV at ss_hot). 8 units a side for the inputs and the reference mirror, and 4 for the mirrored diode, brought the least margin over the seeds to 27.5 mV at ss_hot, but the attempt's final netlist (one more device line, so other draws) again has a seed 243 mV low at tt and one in the dead state at ff_cold (runs/reg/a5mc_X). Cause: the second stage's tail node follows the higher of its gates, so a first-stage output near vdd takes the pair's drain room. Not mended; the fifth attempt stays out of the block (doc/attempts/regulated_ring.rst).

The slvt pass device leaks in power-down when hot
   With its gate at vdd the fifth attempt's slvt pass device leaks about 0.3 mA at 125 C, so vring sits at 0.23 V in power-down at ss_hot on the regulator bench, and the vco bench's power-down current is 111.8 uA at ss_hot against 13.5 uA at tt (runs/reg/vco5_X). An lvt pass device leaks about a tenth of that, but with it the second stage's pair has less room and the mismatch run latched more often. Not mended.

Mismatch seeds starved the first stage below its bleeds
   With the fifth regulator's bias ratios in single device lines, seed 16 of the mismatch run left vring at 0.237 V at tt and 0.152 V at ff_cold. The bias current came out 30 mV low on vbn, the single first-stage tail fell to 66 uA, under the sum of its bleeds, and both first-stage outputs went to vdd. An lvt second-stage pair alone did not help, and with units in the first stage a seed at ff_cold still held vring at 0.28 V because the single pass device and second-stage tail could not carry the load current. Cause: in weak inversion 15 mV of offset moves a current ratio by about half, and the tail against its bleeds and the pass device against its diode were single devices. Fix: 8 units for the first-stage tail, the bleeds and their bias, the bias mirror Nbp1 and diode Nbn1, the second-stage tail and the pass device, 4 for Nd3. The 20 seeds then stay live at tt, ss_hot and ff_cold (runs/reg2/regmc_X).

Start-up run stopped at ff_cold on the merged netlist
   Once the repeated units were merged for runs without mismatch, the regulator bench's start-up run at ff_cold stopped 21.6 ns after pd fell with "timestep too small" at ib_vco, as the first-stage output left vdd and the second-stage pair came out of triode. The fifth attempt's own netlist stopped the same way when merged, while unmerged it ran. Cib at 0.1, 0.15 or 0.3 pF, or an lvt pass device alone, stopped the same way. With the second-stage pair and the pass device both lvt the run completes at the three CI corners and the four crossings. The solver's reason is not known, so a change to the second stage needs the start-up run at every corner and crossing again.

The tuning switch's gate carried vdd into the reference
   In the block's regulator the pd inverter drives pdb to vdd, and pdb is the gate of Nvnen, the 32-fin switch under the tuning device Nvn. At vctrl = 0.45 V the switch drops 12 mV at tt, so its on-resistance, which follows vdd, sets part of the tuning current. It carried 73 of the 131 uV that vring moves for 35 mV of vdd at tt (47 to 130 uV at the other corners), which left the DC line regulation at 44.5 to 50.7 dB at 0.45 V and supply_step at 0.051 to 0.062 % (doc/attempts/supply_step_3.rst, split by operating-point pairs on a scratch copy). Fix, on a scratch copy only: a 256-fin switch gives 49.5 to 54.9 dB at 0.45 V and 0.025 to 0.027 % at the three CI corners. Not in the block yet.

The drift check read the time step's beat on ck as a moving ring
   At the ff_hot_low crossing the vco bench's drift run at 0.735 V and -40 C stopped on band 6 at vctrl = 0.325 V, whose window still moved by -0.110 % after its settling had been doubled twice (runs/crossings/vco/ff_hot_low, drift_735mv_m40c_1). The regulator does not ring there. The vco bench's deck run for 200 ns at ff_cold, which has the same process, supply, temperature and passives (band 6, vctrl = 0.325 V, schematic, the blocks of commit 0fe23a1, runs/damp/base_ff_cold), holds vring within 3.5 nV rms of its trend, while the frequency of each pair of ck cycles swings by ±0.044 % at 450 MHz with no decay. That line is the beat of the 317.9 ps pair period with ngspice's fixed 2.5 ps step (448 MHz), and it follows the step. At 1 ps it moves to 738 MHz, as the beat predicts, and falls to ±0.007 % (runs/damp/base_ff_cold_1ps). The same runs at tt and ss_hot give ±0.022 % at 497 MHz and ±0.005 % at 356 MHz, each at its own beat. ck's rising edge takes about 5 ps, so only two time points fall on it and the linear crossing times are off by about 0.1 ps. With 5 rising edges in the window the check compares the first two cycles with the last two, so this error alone reads as up to 0.1 %, and doubling the settling leaves it unchanged. Read again from the crossing's own waveform, the bench's window gives -0.110 % with linear crossings and -0.076 % with cubic ones. The regulator's own step response with the ring as its load is damped: after a 10 mV step of vctrl, vring overshoots by 24 % at ff_cold and rings at 442 MHz, and it is within 2 % in 2.7 ns (9.5 % at tt, none at ss_hot; runs/damp/step_X). Its loop at vctrl = 0.325 V, taken as the regulator bench takes it with the 700 Ohm load swapped for 130 to 350 Ohm at the same DC current, keeps a 311 to 316 MHz crossover and a 47.5 to 48.8 deg margin at ff_cold (47.2 deg at 700 Ohm). The swing of the band-drift study's copy (see "Regulator ringing with the reference current lowered when cold") was read the same way and may be the same beat. It was not rerun. With the wide tuning switch (commit 4e52c94) the same beat stopped the CI corner ff_cold's own drift check, on band 11 at vctrl = 0.45 V (-0.121 %, runs/lead/vco6_ff_cold). Fix: the drift windows hold 12 cycles in place of 4.5, so each half averages six cycles (DRIFT_WINDOW_CYCLES in benches/vco.py).
