CPU time
========

Every bench runs ngspice on one thread, so a bench's wall time on an idle core is its CPU time. The figures below come from the sign-off run of commit c8d709c (``.ci/run`` on a clean clone of this repository on an 8-core machine, 2026-12-22). Where a bench prints its own CPU time (loop, model, logic, mux) that figure is given. For the others the time is the span between the first and last file of the bench's run folder, which is its wall time on a machine that was running about nine single-thread jobs on eight cores, so it reads up to about 10 % high.

Since that run the vco bench has gained its drift, supply-pushing and headroom runs, and took 1200 s at tt by hand (238 s of it the band map), and the model bench has gained the noise budget, 505 s at tt by hand (149 s of it the budget). The next sign-off run's figures replace both.

.. list-table:: Seconds of CPU, one bench at one corner
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Source of the figure
   * - vco
     - 323
     - 390
     - 268
     - run folder span
   * - div
     - 135
     - 140
     - 178
     - run folder span
   * - cp
     - 387
     - 391
     - 408
     - run folder span
   * - cp_mc
     - 29
     -
     -
     - run folder span
   * - bias
     - 92
     - 127
     - 112
     - run folder span
   * - mux
     - 74
     - 81
     - 78
     - mux.cpu_s
   * - model
     - 448
     - 528
     - 444
     - model.cpu_s
   * - logic
     - 764
     -
     -
     - logic.cpu_s (420 s of it measuring the blocks)
   * - loop, transistor run
     - 1530
     - 1831
     - 1620
     - loop.cpu_s (336, 429 and 341 ns of simulated time)
   * - loop, model and its parameters
     - 378
     - 474
     - 369
     - loop.model_cpu_s

The benches add up to about 12,000 s. The planted faults rerun their rows' benches: the pump fault and the filter fault rerun the cp and model benches at three corners, the mux fault the mux bench, and the logic fault the logic bench, about 3,900 s more. The whole sign-off is therefore about 4.4 hours of CPU, over the 3 hours that a 2-core machine can run inside CI's time limit. The largest items are the transistor loop (about 5,000 s over the three corners) and the block measurements that the model, loop and logic benches each repeat (300 to 470 s a run). This is listed in signoff/pending.

By hand at tt, before the oscillator sweep was made faster, the loop bench took 1617 s for a 395 ns transistor run and 521 s for the model and its parameters, and the model bench 585 s.
