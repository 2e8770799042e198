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
lines, and wide for the phase detector's blind zone. ``make -j2 crossings``
runs
``signoff sim crossings/drumcp.toml BENCH --corner CROSSING`` for each pair,
writes each log and values to build/crossings, and prints the table with
``python3 doc/crossings_table.py``.

2 Results
=========

The table below was made by ``make crossings-buffer crossings-regulator
crossings-startup`` and ``python3 doc/crossings_table.py buffer regulator
startup`` on the schematic of the present bias and buffer, with the pump
before its present trim mirror, steering and gate followers (these benches
hold the pump's schematic, not the drawn core). Every row is met at every
crossing. They have not been repeated with the present pump, whose gate
followers load the vcn line more (55.8 degrees at tt in the sign-off run).

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "buffer", "slow_cold_high", "buffer_pm", "65.3 to 66.43", ">= 55 deg", "met"
   "buffer", "slow_hot_low", "buffer_pm", "67.44 to 67.87", ">= 55 deg", "met"
   "buffer", "fast_hot_low", "buffer_pm", "64.69 to 65.18", ">= 55 deg", "met"
   "buffer", "fast_cold_high", "buffer_pm", "62 to 63.28", ">= 55 deg", "met"
   "buffer", "typical_wcs", "buffer_pm", "66.49 to 67.27", ">= 55 deg", "met"
   "buffer", "typical_bcs", "buffer_pm", "63.94 to 64.68", ">= 55 deg", "met"
   "buffer", "slow_bcs", "buffer_pm", "62.8 to 63.43", ">= 55 deg", "met"
   "buffer", "fast_wcs", "buffer_pm", "66.86 to 67.71", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcn_pm", "72.51", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcp_pm", "80.18", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcn_pm", "72.86", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcp_pm", "81.25", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcn_pm", "71.2", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcp_pm", "80.7", ">= 55 deg", "met"
   "regulator", "fast_cold_high", "vcn_pm", "70.68", ">= 55 deg", "met"
   "regulator", "fast_cold_high", "vcp_pm", "79.55", ">= 55 deg", "met"
   "regulator", "typical_wcs", "vcn_pm", "72.35", ">= 55 deg", "met"
   "regulator", "typical_wcs", "vcp_pm", "80.84", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcn_pm", "71.52", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcp_pm", "80.24", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcn_pm", "72.35", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcp_pm", "79.35", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcn_pm", "71.82", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcp_pm", "81.36", ">= 55 deg", "met"
   "startup", "slow_cold_high", "startup", "0.62 to 1.3", "<= 5 us", "met"
   "startup", "slow_hot_low", "startup", "0.58 to 1.3", "<= 5 us", "met"
   "startup", "fast_hot_low", "startup", "0.44 to 0.78", "<= 5 us", "met"
   "startup", "fast_cold_high", "startup", "0.4 to 1.04", "<= 5 us", "met"
   "startup", "typical_wcs", "startup", "0.76 to 1.12", "<= 5 us", "met"
   "startup", "typical_bcs", "startup", "0.64 to 0.84", "<= 5 us", "met"
   "startup", "slow_bcs", "startup", "0.52 to 1.06", "<= 5 us", "met"
   "startup", "fast_wcs", "startup", "1.52 to 1.54", "<= 5 us", "met"

The drive and wide benches simulate the drawn core, and they have not been
run at the crossings on it. With the present phase detector on a schematic
core, before it was drawn, ``signoff sim crossings/drumcp.toml wide
--corner slow_cold_high`` and ``--corner slow_hot_low`` gave no sign error
and smallest steps of 49.5 and 49.1 fC. On the
drawn core the wide bench still loses the -9 ns edge at the slow corner (see
the pending list), so the crossings of drive and wide stay open.
