Design failures
===============

Each entry is a failure met while the first-cut blocks and the loop were brought up, with its cause and its fix. All runs were on the schematic. The block notes in doc/blocks/ give the detail.

Loop
----

Transistor loop did not start from a DC operating point
   The operating point failed (gmin and source stepping, then "timestep too small" at the reference driver). The ring and the TSPC dividers have no stable DC state, so the solver has nothing to converge to. Fix: the loop bench starts with ``uic``, ramps the supply over 0.5 ns, sets vctrl and the filter's capacitor node by ``.ic`` and holds pd high for the first 4 ns, so the bias settles and the ring starts from its parked state.

Loop run too slow with a 2 ps step cap
   At a 2 ps maximum step the transistor loop took 42 s of CPU for 10 ns, which projected to 28 minutes for 400 ns, close to the 30 minute limit. The cap, not the circuit, set the step. A 5 ps cap changed the 6.8 GHz period by only 0.1 %, but at ff_cold it stopped every run with "timestep too small" within 0.3 ns of pd falling, and 4 ps stopped 1.2 ns after it. Fix: a 3 ps cap, and a start that reaches lock sooner (next entry), so a run is 250 ns. The loop bench then took 1078 s of CPU at tt, 1077 s at ss_hot and 1091 s at ff_cold on one thread (``python3 benches/loop.py --corner X`` by hand, with other runs sharing the machine), so every corner runs the whole transistor loop and none needs the two-run form.

Large disturbance at the start of the loop run
   With the reference started 4 ns after pd fell, the PFD saw feedback edges alone and pulled vctrl down to 60 mV before the first reference edge, and settling took about 350 ns. Fix: a short alignment run finds the first feedback edge after pd falls, the main run puts the first reference edge 200 ps after it, and hold keeps the pump off until just before that edge. The loop then settles within about 200 ns.

Behavioural loop drifted away from the preset
   The behavioural filter named its capacitor node differently from the transistor filter, so the ``.ic`` on that node missed it and C1 started at 0 V. Fix: the same node name (zero) in both.

Pump and PFD
------------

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

Pump bench stops at the ss_cold crossing
   The offset run stops with "timestep too small" at the bias block's power-down node 0.63 ns into the run. Not mended yet, and listed in signoff/pending.

Mismatch run gave the same draw for every seed
   ngspice keeps the first ``.option seed`` it reads, and the corner header already sets one. Fix: the mismatch bench includes a copy of the header without that line and sets its own seed.

Oscillator
----------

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
