Design review
=============

The plan was reviewed before design by readers who had only the requirements and the
plan, each working concrete failing cases through it. A second reading of the plan
found four more cases (C1 to C4). The table keeps each finding with its fix and the
test or run that covers it. Results are from the schematic at the typical corner,
from the run named in the last column; a result not yet measured says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result at tt
RESULTS_PLACEHOLDER
