===============
Test structures
===============

The test structures are not built yet, and each stands as a row in
signoff/pending. This page holds the rules that their benches must carry,
so that a bench is written against them from the start.

1. Ring oscillators
===================

ring_lv and ring_hv are read by the tester only as the pad frequency
times the divider ratio, so a pad that toggles at the wrong rate must fail
as surely as one that stops. Each ring bench holds the rows in the
following table at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Rule
   * - Pad floor
     - The lowest supply at which the pad toggles with at least 80 % of
       IOVDD into 10 pF lies within one sweep step of the lowest supply at
       which the ring node toggles. A pass at the lowest step is reported as
       a floor below the range.
   * - Pad period
     - Wherever the ring runs, at a ring supply of 0.2, 0.3 and 0.4 V and at
       the highest supply of its domain, the pad period equals the
       ring-node period times the divider ratio within 1 %. A divider stage
       that toggles twice on a slow shifter edge, or a shifter that drops
       cycles, fails this row while the pad still swings fully.
