=================
drumcp crossings
=================

1 Crossings of the ranges
=========================

The sign-off corners hold slow process at low supply and cold, and fast
process at high supply and hot, with the passives at their matching
extremes. The specification's ranges also allow the crossings below, which
are run once outside CI in the configuration ``crossings/drumcp.toml``. It
includes the sign-off configuration, so every row judges each crossing by
the same limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - vddio (V)
     - Temperature (C)
     - rppd and cap_cmim
   * - slow_cold_high
     - ss
     - 1.32
     - 3.6
     - -40
     - wcs
   * - slow_hot_low
     - ss
     - 1.08
     - 3.0
     - 105
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 3.0
     - 105
     - bcs
   * - fast_cold_high
     - ff
     - 1.32
     - 3.6
     - -40
     - bcs
   * - typical_wcs
     - tt
     - 1.2
     - 3.3
     - 27
     - wcs
   * - typical_bcs
     - tt
     - 1.2
     - 3.3
     - 27
     - bcs
   * - slow_bcs
     - ss
     - 1.08
     - 3.0
     - -40
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - 3.6
     - 105
     - wcs

Each block is run at every crossing with its shortest bench: buffer for the
buffer, regulator and startup for the bias, drive for the core with its
lines, and wide for the phase detector's blind zone. The figures below were
made with ``make -j2 crossings``, which runs
``signoff sim crossings/drumcp.toml BENCH --corner CROSSING`` for each pair,
writes each log and values to build/crossings, and prints the table with
``python3 doc/crossings_table.py``.

2 Results
=========

CROSSINGS_TABLE
