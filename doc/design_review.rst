.. ---------------------------------------------------------------------------------------------
.. design_review.rst    review findings, their fixes and tests
.. ---------------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before the first circuit (findings D1 to D10), after it (E1 to E7) and
once more after its second revision (E8 to E12), and a second review of the plan added two cases.
Each finding was answered by a change to the plan and by the test or run named below. No limit
was eased.

1. Findings and their tests
---------------------------

The table gives for each finding the case that fails, its severity, the fix (or the reason for
none), the test or run that covers it, and its result with the run that made it. "CI" is the
clean-clone run named in the README; a single bench at one corner is named by its bench, corner
and time of day (2026-12-23 unless stated). Figures are from the schematic unless they say
"extracted".

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
@ROWS@

2. Records outside CI
---------------------

Records are runs too long for CI, made by a make target and kept here with the run that made
them, failures too.

@RECORDS@
