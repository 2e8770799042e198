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

The table below was made by ``make -j3 crossings-buffer
crossings-regulator crossings-startup`` on commit 3a13fc7 and ``make -j2
crossings-drive crossings-wide`` on commit 8646469, then ``python3
doc/crossings_table.py buffer regulator startup drive wide``. The buffer,
regulator and startup benches hold the pump's schematic, and drive and wide
hold the drawn core extracted with the other blocks on their schematics. At
fast_cold_high the buffer and regulator benches found no operating point on
commit 3a13fc7 (design failures, section 2.10). The vcp replica's sink now
takes its bias from ibp, and the rows marked as rerun come from
``signoff sim crossings/drumcp.toml buffer --corner fast_cold_high`` and the
same for regulator and startup after that change.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "buffer", "slow_cold_high", "buffer_pm", "63.73 to 66.81", ">= 55 deg", "met"
   "buffer", "slow_hot_low", "buffer_pm", "63.67 to 65.09", ">= 55 deg", "met"
   "buffer", "fast_hot_low", "buffer_pm", "60.15 to 61.57", ">= 55 deg", "met"
   "buffer", "fast_cold_high", "buffer_pm", "59.39 to 62.46", ">= 55 deg", "met (rerun)"
   "buffer", "typical_wcs", "buffer_pm", "64.13 to 66.39", ">= 55 deg", "met"
   "buffer", "typical_bcs", "buffer_pm", "59.93 to 62.04", ">= 55 deg", "met"
   "buffer", "slow_bcs", "buffer_pm", "59.17 to 61.06", ">= 55 deg", "met"
   "buffer", "fast_wcs", "buffer_pm", "63.84 to 66.13", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcn_pm", "69.1", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcp_pm", "79.21", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcn_pm", "71.35", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcp_pm", "81.19", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcn_pm", "67.39", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcp_pm", "79.59", ">= 55 deg", "met"
   "regulator", "fast_cold_high", "vcn_pm", "66.93", ">= 55 deg", "met (rerun)"
   "regulator", "fast_cold_high", "vcp_pm", "78.43", ">= 55 deg", "met (rerun)"
   "regulator", "typical_wcs", "vcn_pm", "68.86", ">= 55 deg", "met"
   "regulator", "typical_wcs", "vcp_pm", "79.82", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcn_pm", "67.98", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcp_pm", "79.22", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcn_pm", "72.65", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcp_pm", "79.35", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcn_pm", "68.34", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcp_pm", "80.26", ">= 55 deg", "met"
   "startup", "slow_cold_high", "startup", "0.58 to 1.36", "<= 5 us", "met"
   "startup", "slow_hot_low", "startup", "0.64 to 1.28", "<= 5 us", "met"
   "startup", "fast_hot_low", "startup", "0.5 to 0.96", "<= 5 us", "met"
   "startup", "fast_cold_high", "startup", "0.36 to 1.16", "<= 5 us", "met"
   "startup", "typical_wcs", "startup", "0.34 to 1.22", "<= 5 us", "met"
   "startup", "typical_bcs", "startup", "0.54 to 0.96", "<= 5 us", "met"
   "startup", "slow_bcs", "startup", "0.52 to 1.06", "<= 5 us", "met"
   "startup", "fast_wcs", "startup", "1.48 to 1.7", "<= 5 us", "met"
   "drive", "slow_cold_high", "drive_up", "56.99", ">= 45 and <= 55 uA", "MISSED"
   "drive", "slow_cold_high", "drive_dn", "51.67", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_up", "53.29", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_dn", "50.3", ">= 45 and <= 55 uA", "met"
   "drive", "fast_hot_low", "drive_up", "55.13", ">= 45 and <= 55 uA", "MISSED"
   "drive", "fast_hot_low", "drive_dn", "51.82", ">= 45 and <= 55 uA", "met"
   "drive", "fast_cold_high", "drive_up", "58.18", ">= 45 and <= 55 uA", "MISSED"
   "drive", "fast_cold_high", "drive_dn", "52.91", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_up", "54.9", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_dn", "51.29", ">= 45 and <= 55 uA", "met"
   "drive", "typical_bcs", "drive_up", "55.76", ">= 45 and <= 55 uA", "MISSED"
   "drive", "typical_bcs", "drive_dn", "51.53", ">= 45 and <= 55 uA", "met"
   "drive", "slow_bcs", "drive_up", "59.31", ">= 45 and <= 55 uA", "MISSED"
   "drive", "slow_bcs", "drive_dn", "51.23", ">= 45 and <= 55 uA", "met"
   "drive", "fast_wcs", "drive_up", "55.91", ">= 45 and <= 55 uA", "MISSED"
   "drive", "fast_wcs", "drive_dn", "52.51", ">= 45 and <= 55 uA", "met"
   "wide", "slow_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_cold_high", "wide_monotonic", "50.71", ">= 0 fC", "met"
   "wide", "slow_hot_low", "wide_sign", "1", "<= 0 points", "MISSED"
   "wide", "slow_hot_low", "wide_monotonic", "-456.2", ">= 0 fC", "MISSED"
   "wide", "fast_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_hot_low", "wide_monotonic", "51.59", ">= 0 fC", "met"
   "wide", "fast_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_cold_high", "wide_monotonic", "51.6", ">= 0 fC", "met"
   "wide", "typical_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_wcs", "wide_monotonic", "50.9", ">= 0 fC", "met"
   "wide", "typical_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_bcs", "wide_monotonic", "50.97", ">= 0 fC", "met"
   "wide", "slow_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_bcs", "wide_monotonic", "50.24", ">= 0 fC", "met"
   "wide", "fast_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_wcs", "wide_monotonic", "52.21", ">= 0 fC", "met"

Every row of buffer, regulator and startup is met at every crossing. The
UP current at 200 MHz (drive_up) misses at six crossings, by 0.1 to
4.3 uA, as it does at the fast corner (see the pending list), and the wide
sweep loses the -9 ns edge at slow_hot_low as it does at the slow corner.
Both misses stand in ``signoff/pending`` under the crossings item.
