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
lines, and wide for the phase detector's blind zone. The inl bench is run at
every crossing too, so that the main figure is shown at each one with its
rows inl, step_min, step_max and charge_zero. ``make -j2 crossings``
runs
``signoff sim crossings/drumcp.toml BENCH --corner CROSSING`` for each pair,
writes each log and values to build/crossings, and prints the table with
``python3 doc/crossings_table.py``.

2 Results
=========

The table below was made by ``make -j2 crossings`` on commit 7257b0a, which
ends with ``python3 doc/crossings_table.py buffer regulator startup drive
wide``. The buffer, regulator and startup benches hold the pump's
schematic, and drive and wide hold the drawn core extracted with the other
blocks on their schematics.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "buffer", "slow_cold_high", "buffer_pm", "60.55 to 67.82", ">= 55 deg", "met"
   "buffer", "slow_hot_low", "buffer_pm", "63.95 to 66.91", ">= 55 deg", "met"
   "buffer", "fast_hot_low", "buffer_pm", "59.8 to 62.95", ">= 55 deg", "met"
   "buffer", "fast_cold_high", "buffer_pm", "55.94 to 63.45", ">= 55 deg", "met"
   "buffer", "typical_wcs", "buffer_pm", "62.41 to 67.47", ">= 55 deg", "met"
   "buffer", "typical_bcs", "buffer_pm", "58.97 to 63.75", ">= 55 deg", "met"
   "buffer", "slow_bcs", "buffer_pm", "57.78 to 62.42", ">= 55 deg", "met"
   "buffer", "fast_wcs", "buffer_pm", "62.23 to 67.19", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcn_pm", "69.06", ">= 55 deg", "met"
   "regulator", "slow_cold_high", "vcp_pm", "76.32", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcn_pm", "71.3", ">= 55 deg", "met"
   "regulator", "slow_hot_low", "vcp_pm", "78.56", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcn_pm", "67.28", ">= 55 deg", "met"
   "regulator", "fast_hot_low", "vcp_pm", "76.86", ">= 55 deg", "met"
   "regulator", "fast_cold_high", "vcn_pm", "66.88", ">= 55 deg", "met"
   "regulator", "fast_cold_high", "vcp_pm", "75.62", ">= 55 deg", "met"
   "regulator", "typical_wcs", "vcn_pm", "68.81", ">= 55 deg", "met"
   "regulator", "typical_wcs", "vcp_pm", "77.07", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcn_pm", "67.92", ">= 55 deg", "met"
   "regulator", "typical_bcs", "vcp_pm", "76.43", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcn_pm", "72.59", ">= 55 deg", "met"
   "regulator", "slow_bcs", "vcp_pm", "76.87", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcn_pm", "68.25", ">= 55 deg", "met"
   "regulator", "fast_wcs", "vcp_pm", "77.61", ">= 55 deg", "met"
   "startup", "slow_cold_high", "startup", "1.22 to 2.1", "<= 5 us", "met"
   "startup", "slow_hot_low", "startup", "0.94 to 2.62", "<= 5 us", "met"
   "startup", "fast_hot_low", "startup", "0.96 to 1.98", "<= 5 us", "met"
   "startup", "fast_cold_high", "startup", "1.18 to 1.54", "<= 5 us", "met"
   "startup", "typical_wcs", "startup", "1.1 to 2.32", "<= 5 us", "met"
   "startup", "typical_bcs", "startup", "0.96 to 1.86", "<= 5 us", "met"
   "startup", "slow_bcs", "startup", "0.64 to 1.34", "<= 5 us", "met"
   "startup", "fast_wcs", "startup", "1.72 to 3", "<= 5 us", "met"
   "drive", "slow_cold_high", "drive_up", "51.34", ">= 45 and <= 55 uA", "met"
   "drive", "slow_cold_high", "drive_dn", "50.64", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_up", "50.68", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_dn", "49.68", ">= 45 and <= 55 uA", "met"
   "drive", "fast_hot_low", "drive_up", "52.24", ">= 45 and <= 55 uA", "met"
   "drive", "fast_hot_low", "drive_dn", "51.18", ">= 45 and <= 55 uA", "met"
   "drive", "fast_cold_high", "drive_up", "52.51", ">= 45 and <= 55 uA", "met"
   "drive", "fast_cold_high", "drive_dn", "51.98", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_up", "51.43", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_dn", "50.48", ">= 45 and <= 55 uA", "met"
   "drive", "typical_bcs", "drive_up", "51.59", ">= 45 and <= 55 uA", "met"
   "drive", "typical_bcs", "drive_dn", "50.71", ">= 45 and <= 55 uA", "met"
   "drive", "slow_bcs", "drive_up", "50.31", ">= 45 and <= 55 uA", "met"
   "drive", "slow_bcs", "drive_dn", "50.54", ">= 45 and <= 55 uA", "met"
   "drive", "fast_wcs", "drive_up", "52.91", ">= 45 and <= 55 uA", "met"
   "drive", "fast_wcs", "drive_dn", "51.71", ">= 45 and <= 55 uA", "met"
   "wide", "slow_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_cold_high", "wide_monotonic", "50.73", ">= 0 fC", "met"
   "wide", "slow_hot_low", "wide_sign", "1", "<= 0 points", "MISSED"
   "wide", "slow_hot_low", "wide_monotonic", "-452.6", ">= 0 fC", "MISSED"
   "wide", "fast_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_hot_low", "wide_monotonic", "51.04", ">= 0 fC", "met"
   "wide", "fast_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_cold_high", "wide_monotonic", "51.56", ">= 0 fC", "met"
   "wide", "typical_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_wcs", "wide_monotonic", "50.48", ">= 0 fC", "met"
   "wide", "typical_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_bcs", "wide_monotonic", "50.71", ">= 0 fC", "met"
   "wide", "slow_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_bcs", "wide_monotonic", "50.06", ">= 0 fC", "met"
   "wide", "fast_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_wcs", "wide_monotonic", "51.68", ">= 0 fC", "met"

Every row of buffer, regulator, startup and drive is met at every
crossing, and the UP current at 200 MHz stays within 50.3 to 52.9 uA. The
wide sweep loses the -9 ns edge at slow_hot_low, where ss devices at
105 C and 1.08 V leave the blind zone longer than the 1 ns that the edge
allows (design failures, section 4.6). That miss stands in
``signoff/pending`` under the crossings item.

The inl bench joined the crossings after that run and has been run at one
crossing so far, slow_hot_low, by ``signoff sim crossings/drumcp.toml inl
--corner slow_hot_low`` on commit ccee085 (drawn core extracted, other
blocks on their schematics), whose analysis took 526 s. The rows below are
those that ``python3 doc/crossings_table.py inl`` prints from that run,
which lists the other seven crossings as not run.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "inl", "slow_hot_low", "inl", "0.2514", "<= 2 %FS", "met"
   "inl", "slow_hot_low", "step_min", "47.31", ">= 45 uA", "met"
   "inl", "slow_hot_low", "step_max", "52.99", "<= 55 uA", "met"
   "inl", "slow_hot_low", "charge_zero", "-1.265", ">= -1 and <= 1 fC", "MISSED"

The transfer stays linear at slow_hot_low, but the charge at zero phase
reads -1.265 fC against the 1 fC of the charge_zero row, where the CI run
of commit 7257b0a read -0.48 fC at tt and 0.93 fC at slow. That miss also
stands under the crossings item of ``signoff/pending``.
