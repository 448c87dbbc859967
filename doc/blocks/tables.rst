Sizing tables
=============

The blocks are sized from two kinds of table, both made from the ASAP7 BSIM-CMG models by ngspice at the three CI corners (tt, ss_hot and ff_cold). ``make tables`` runs ``build/venv/bin/python -m moorclock.tables``, which writes the CSV files into ``tables/`` and prints a short summary. Its decks and logs go to ``runs/tables/<corner>/``. The whole run takes about 25 s of CPU on one thread, one ngspice process at a time.

gm/ID tables
------------

``tables/gmid_<corner>.csv`` holds one row per bias point of a single-fin device (nfin = 1), so every current is a current per fin. It covers NMOS and PMOS in rvt, lvt and slvt, at l = 20 nm and 40 nm. VGS is swept from 0 to the corner's vdd in 35 steps (20 mV at tt), at VDS of 0.1 V, vdd/2 and vdd. PMOS rows give magnitudes, so a PMOS row reads just like an NMOS one.

=============== ======================================================
Column          Meaning
=============== ======================================================
device          model name (``nmos_lvt``, ``pmos_slvt`` and so on)
l_nm            drawn length in nm
vds, vgs        \|VDS\| and \|VGS\| in V, source and body at 0 V
id_per_fin_a    \|ID\| per fin in A
gm_id           gm/ID in 1/V
gm_gds          intrinsic gain gm/gds
ft_ghz          gm / (2 pi cgg) in GHz
=============== ======================================================

All four quantities are the device's own operating-point outputs (``@n1[ids]``, ``[gm]``, ``[gds]`` and ``[cgg]``) saved along one ``.dc`` sweep of the gate. Note that ``cgg`` from the OSDI device already contains the extrinsic gate-to-source and gate-to-drain capacitance (``cgsext`` and ``cgdext``, about 11 aF per fin each), so ft here is lower than an intrinsic ft. The PMOS devices sit with their gate and drain below ground, which lets one sweep drive both polarities.

To size a mirror or a switch, pick gm/ID and read the current per fin at a matching VDS, then divide the branch current by it. For example, a 40 uA mirror at gm/ID = 10 in nmos_lvt needs about 40 / 8.7, so five fins, and its gate sits near 0.38 V at tt.

Current per fin at VDS = vdd/2 and l = 20 nm, read from the tables:

=========== ============ ============ ============ ============ ============ ============
Device      tt, 10       tt, 15       ss_hot, 10   ss_hot, 15   ff_cold, 10  ff_cold, 15
=========== ============ ============ ============ ============ ============ ============
nmos_rvt    8.6 uA       4.4 uA       5.4 uA       2.4 uA       12.8 uA      6.9 uA
nmos_lvt    8.7 uA       4.5 uA       5.6 uA       2.5 uA       12.9 uA      7.1 uA
nmos_slvt   8.7 uA       4.5 uA       5.6 uA       2.6 uA       12.8 uA      7.0 uA
pmos_rvt    6.3 uA       2.7 uA       3.1 uA       1.2 uA       11.1 uA      5.3 uA
pmos_lvt    6.6 uA       2.9 uA       3.3 uA       1.2 uA       11.4 uA      5.5 uA
pmos_slvt   6.7 uA       3.0 uA       3.4 uA       1.3 uA       11.5 uA      5.6 uA
=========== ============ ============ ============ ============ ============ ============

The current density at a given gm/ID hardly depends on the threshold flavour, only VGS moves (60 to 70 mV per flavour step). It does move by two to one or more between ss_hot and ff_cold, and more for PMOS than for NMOS.

Inverter delay tables
---------------------

``tables/invdelay_<corner>.csv`` gives the delay of an inverter with equal NMOS and PMOS fin counts (1, 2, 3, 4, 6 and 8, l = 20 nm) in lvt and slvt. The inverter under test is driven by an equal inverter, which in turn sees a 10 ps ramp, so its input edge is a real one. Its output drives the load capacitor and an equal next stage, so ``load_ff`` is the load on top of one fanout of the same size. No wire load is included, so add cwire (0.15 fF) per net yourself. Delays are taken at vdd/2 and transitions from 20 to 80 % of vdd. The transient runs with a 1 ps maximum step, and at tt its delays lie within 0.04 ps of a run with a 0.2 ps step.

=============== ======================================================
Column          Meaning
=============== ======================================================
device          ``inv_lvt`` or ``inv_slvt``
fins            fins of each device
load_ff         added load in fF
tpd_ps          mean of tplh and tphl in ps
tplh_ps         input falling to output rising, in ps
tphl_ps         input rising to output falling, in ps
rise_ps         output rise time, 20 to 80 %, in ps
fall_ps         output fall time, 80 to 20 %, in ps
=============== ======================================================

An inverter with 2 fins into 2 fF gives these delays (tpd):

=========== ======= ======= ========
Device      tt      ss_hot  ff_cold
=========== ======= ======= ========
inv_lvt     12.2 ps 17.1 ps 8.8 ps
inv_slvt    10.8 ps 14.8 ps 8.0 ps
=========== ======= ======= ========

The delay scales with load per fin, so 2 fins into 2 fF equals 1 fin into 1 fF. Rising output edges are 5 to 18 % slower than falling ones at tt (up to 28 % at ss_hot), because the PMOS gives less current per fin.

Problems met
------------

The inverter deck holds 60 chains in one transient. Its operating point hit a singular matrix on the first iteration and only converged through dynamic gmin stepping, which the bench plumbing rightly treats as a failure. A ``.nodeset`` with every chain at its settled state (input low) removes the problem. Switching to KLU made it worse, and a node shunt did not help.

Several faults in the measurement functions came to light while writing their tests, and were fixed in ``moorclock/measure.py``:

============================ ================================================== ================================================
Function                     Symptom                                            Fix
============================ ================================================== ================================================
``tone_amplitude``           A 30 ps pulse train gave no fundamental at all,    Integrate the piecewise-linear waveform exactly
                             because the waveform was resampled on a 64-point   on its own samples. The function now also
                             grid per cycle and the pulses fell between points. refuses a frequency that is not positive and a
                                                                                cycle count that is not a whole number.
``zero_crossing``            An exact zero on a later sample was returned       Take whichever comes first, the exact zero or
                             ahead of an earlier sign change.                   the change of sign.
``spur_dbc``                 A NaN ripple, reference or gain gave a NaN spur    Refuse values that are not finite.
                             instead of an error.
``period``                   ``edge="both"`` returned half the period.          Refuse ``"both"``.
``crossings``                A NaN level silently gave no crossings.            Refuse a level that is not finite.
============================ ================================================== ================================================

Two faults in ``moorclock/spice.py`` are kept as expected failures in ``tests/test_spice.py`` until that file is changed:

- ``flatten_with_mismatch`` appends ``delvtrand`` at the end of a device line, so on a line that ends in a semicolon comment the offset lands inside the comment and ngspice drops it without a word. We checked that ngspice does treat ``;`` as a comment. Until this is fixed, device lines in the blocks must use ``$`` comments only.
- ``read_values`` reads ``x = 3.3V`` as 3.0 and ``x = 1.5e`` as 1.0, because the number only has to end at a word boundary. ngspice's own measure output is not affected, but an echoed value with a unit would be misread.
