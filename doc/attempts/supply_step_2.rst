supply_step, attempt 2: the fifth regulator with cascoded bias
==============================================================

The fifth regulator, as it went into the vco block at commit 0fe23a1, takes
the bias current from the ib_vco diode through rvt mirrors under an slvt
cascode, and gives the bleeds their gate from a diode fed by the filtered
tail bias (doc/attempts/regulated_ring.rst, attempt 5). Neither the tails
nor the reference's fixed current follow vdd through a plain mirror any
more, which was the fix for the first attempt's errors.

Results
-------

Full vco bench runs on the schematic, units merged
(``build/venv/bin/python benches/vco.py --corner X --dir runs/reg2/vco/vco_X``,
5 ps time step):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V, step down (%)
     - 0.2 V, step up (%)
     - 0.45 V, step down (%)
     - 0.45 V, step up (%)
     - supply_step (%)
   * - tt
     - -0.0048
     - +0.0014
     - -0.0572
     - +0.0554
     - 0.0572
   * - ss_hot
     - +0.0141
     - -0.0090
     - -0.0576
     - +0.0617
     - 0.0617
   * - ff_cold
     - -0.0141
     - +0.0125
     - -0.0512
     - +0.0507
     - 0.0512

The line regulation at DC, from two operating points at vdd +/- 17.5 mV of
the regulator bench's deck (runs/reg2/line_X):

.. list-table::
   :header-rows: 1

   * - Corner
     - At vctrl = 0.2 V (dB)
     - At vctrl = 0.45 V (dB)
   * - tt
     - 57.9
     - 48.5
   * - ss_hot
     - 55.9
     - 44.5
   * - ff_cold
     - 57.5
     - 50.7

The errors fell by a factor of 2.2 to 2.4 against the first attempt, and at
vctrl = 0.2 V they are now within 0.015 %. The row is still missed by about
a factor of 2 at every corner, always at vctrl = 0.45 V, where the line
regulation is 7 to 14 dB short of the 58 dB needed. At the time this was
read as the pass device's output conductance against the loop's gain at low
frequency (39 to 46 dB at 100 kHz), since the pass device has the least
room at the top of the control range. The third attempt splits the figure
into its paths and finds a further vdd path into the reference.
