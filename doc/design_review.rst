Design review of the plan
=========================

The plan of monsteer (blocks, ports, budgets and benches) was reviewed before any design work by
reviewers who had no part in it; they worked concrete failing cases through it by hand, nothing was
simulated. Every fault below was fixed in the plan before the circuit was drawn. A second review of
the plan added cases 1 to 5 (also from reading, not simulation); each was then run on the circuit
where a short simulation could show it. "Covered by" names the bench or test that now shows each
rule, and "result" is what its last run printed (schematic; corner as named). Runs were made with
``signoff sim signoff/monsteer.toml BENCH --corner CORNER`` unless another command is named.

First review (R1 to R9)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
