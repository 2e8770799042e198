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
lines, and wide and blind for the phase detector. The inl bench is run at
every crossing too, so that the main figure is shown at each one with its
rows inl, step_min, step_max and charge_zero. ``make -j2 crossings``
runs
``signoff sim crossings/drumcp.toml BENCH --corner CROSSING`` for each pair,
writes each log and values to build/crossings, and prints the table with
``python3 doc/crossings_table.py``.

2 Results
=========

The circuits of commit f912580, with the benches of commit 79173c2, were
run at the eight crossings by ``signoff sim crossings/drumcp.toml BENCH
--corner CROSSING`` for every bench of ``make crossings``, the core drawn
and extracted and the other blocks on their schematics. The buffer,
regulator and drive benches hold 1 Tohm from every node to ground (design
failures, section 9.8). The runs went up to ten at a time, each crossing of
the inl and drive benches in its own copy of the project, and ``python3
doc/crossings_table.py blind wide inl buffer regulator startup drive``
printed the table below from their values.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "blind", "slow_cold_high", "blind_zone", "0.4053", "<= 0.7 ns", "met"
   "blind", "slow_hot_low", "blind_zone", "0.6688", "<= 0.7 ns", "met"
   "blind", "fast_hot_low", "blind_zone", "0.4197", "<= 0.7 ns", "met"
   "blind", "fast_cold_high", "blind_zone", "0.2848", "<= 0.7 ns", "met"
   "blind", "typical_wcs", "blind_zone", "0.4259", "<= 0.7 ns", "met"
   "blind", "typical_bcs", "blind_zone", "0.4259", "<= 0.7 ns", "met"
   "blind", "slow_bcs", "blind_zone", "0.6605", "<= 0.7 ns", "met"
   "blind", "fast_wcs", "blind_zone", "0.3005", "<= 0.7 ns", "met"
   "wide", "slow_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_cold_high", "wide_monotonic", "2.91", ">= 0 fC", "met"
   "wide", "slow_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_hot_low", "wide_monotonic", "4.418", ">= 0 fC", "met"
   "wide", "fast_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_hot_low", "wide_monotonic", "4.585", ">= 0 fC", "met"
   "wide", "fast_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_cold_high", "wide_monotonic", "15.36", ">= 0 fC", "met"
   "wide", "typical_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_wcs", "wide_monotonic", "4.447", ">= 0 fC", "met"
   "wide", "typical_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_bcs", "wide_monotonic", "2.938", ">= 0 fC", "met"
   "wide", "slow_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_bcs", "wide_monotonic", "3.298", ">= 0 fC", "met"
   "wide", "fast_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_wcs", "wide_monotonic", "8.942", ">= 0 fC", "met"
   "inl", "slow_cold_high", "inl", "0.1872", "<= 2 %FS", "met"
   "inl", "slow_cold_high", "step_min", "49.75", ">= 45 uA", "met"
   "inl", "slow_cold_high", "step_max", "52.6", "<= 55 uA", "met"
   "inl", "slow_cold_high", "charge_zero", "0.3069", ">= -1 and <= 1 fC", "met"
   "inl", "slow_hot_low", "inl", "0.1837", "<= 2 %FS", "met"
   "inl", "slow_hot_low", "step_min", "48.1", ">= 45 uA", "met"
   "inl", "slow_hot_low", "step_max", "52.53", "<= 55 uA", "met"
   "inl", "slow_hot_low", "charge_zero", "-0.732", ">= -1 and <= 1 fC", "met"
   "inl", "fast_hot_low", "inl", "0.1959", "<= 2 %FS", "met"
   "inl", "fast_hot_low", "step_min", "51.07", ">= 45 uA", "met"
   "inl", "fast_hot_low", "step_max", "53.13", "<= 55 uA", "met"
   "inl", "fast_hot_low", "charge_zero", "-0.2393", ">= -1 and <= 1 fC", "met"
   "inl", "fast_cold_high", "inl", "0.2229", "<= 2 %FS", "met"
   "inl", "fast_cold_high", "step_min", "50.67", ">= 45 uA", "met"
   "inl", "fast_cold_high", "step_max", "53.65", "<= 55 uA", "met"
   "inl", "fast_cold_high", "charge_zero", "0.7237", ">= -1 and <= 1 fC", "met"
   "inl", "typical_wcs", "inl", "0.1943", "<= 2 %FS", "met"
   "inl", "typical_wcs", "step_min", "50.23", ">= 45 uA", "met"
   "inl", "typical_wcs", "step_max", "52.65", "<= 55 uA", "met"
   "inl", "typical_wcs", "charge_zero", "-0.06384", ">= -1 and <= 1 fC", "met"
   "inl", "typical_bcs", "inl", "0.1969", "<= 2 %FS", "met"
   "inl", "typical_bcs", "step_min", "50.14", ">= 45 uA", "met"
   "inl", "typical_bcs", "step_max", "52.62", "<= 55 uA", "met"
   "inl", "typical_bcs", "charge_zero", "0.05751", ">= -1 and <= 1 fC", "met"
   "inl", "slow_bcs", "inl", "0.2012", "<= 2 %FS", "met"
   "inl", "slow_bcs", "step_min", "46.71", ">= 45 uA", "met"
   "inl", "slow_bcs", "step_max", "52.59", "<= 55 uA", "met"
   "inl", "slow_bcs", "charge_zero", "0.1962", ">= -1 and <= 1 fC", "met"
   "inl", "fast_wcs", "inl", "0.227", "<= 2 %FS", "met"
   "inl", "fast_wcs", "step_min", "51.81", ">= 45 uA", "met"
   "inl", "fast_wcs", "step_max", "54.42", "<= 55 uA", "met"
   "inl", "fast_wcs", "charge_zero", "-0.1666", ">= -1 and <= 1 fC", "met"
   "buffer", "slow_cold_high", "buffer_pm", "74.66 to 74.93", ">= 55 deg", "met"
   "buffer", "slow_hot_low", "buffer_pm", "75.95 to 75.96", ">= 55 deg", "met"
   "buffer", "fast_hot_low", "buffer_pm", "74.2 to 74.27", ">= 55 deg", "met"
   "buffer", "fast_cold_high", "buffer_pm", "72.11 to 72.16", ">= 55 deg", "met"
   "buffer", "typical_wcs", "buffer_pm", "75.5 to 75.57", ">= 55 deg", "met"
   "buffer", "typical_bcs", "buffer_pm", "73.29 to 73.34", ">= 55 deg", "met"
   "buffer", "slow_bcs", "buffer_pm", "72.45 to 72.77", ">= 55 deg", "met"
   "buffer", "fast_wcs", "buffer_pm", "76 to 76.04", ">= 55 deg", "met"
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
   "startup", "slow_cold_high", "startup", "1.22 to 2.12", "<= 5 us", "met"
   "startup", "slow_hot_low", "startup", "0.94 to 2.84", "<= 5 us", "met"
   "startup", "fast_hot_low", "startup", "0.96 to 2.2", "<= 5 us", "met"
   "startup", "fast_cold_high", "startup", "1.18 to 1.56", "<= 5 us", "met"
   "startup", "typical_wcs", "startup", "1.1 to 2.36", "<= 5 us", "met"
   "startup", "typical_bcs", "startup", "0.96 to 1.88", "<= 5 us", "met"
   "startup", "slow_bcs", "startup", "0.64 to 1.34", "<= 5 us", "met"
   "startup", "fast_wcs", "startup", "1.72 to 3.06", "<= 5 us", "met"
   "drive", "slow_cold_high", "drive_up", "51.37", ">= 45 and <= 55 uA", "met"
   "drive", "slow_cold_high", "drive_dn", "50.69", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_up", "51.28", ">= 45 and <= 55 uA", "met"
   "drive", "slow_hot_low", "drive_dn", "50.32", ">= 45 and <= 55 uA", "met"
   "drive", "fast_hot_low", "drive_up", "52.55", ">= 45 and <= 55 uA", "met"
   "drive", "fast_hot_low", "drive_dn", "51.67", ">= 45 and <= 55 uA", "met"
   "drive", "fast_cold_high", "drive_up", "52.3", ">= 45 and <= 55 uA", "met"
   "drive", "fast_cold_high", "drive_dn", "51.58", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_up", "51.67", ">= 45 and <= 55 uA", "met"
   "drive", "typical_wcs", "drive_dn", "50.91", ">= 45 and <= 55 uA", "met"
   "drive", "typical_bcs", "drive_up", "51.64", ">= 45 and <= 55 uA", "met"
   "drive", "typical_bcs", "drive_dn", "50.87", ">= 45 and <= 55 uA", "met"
   "drive", "slow_bcs", "drive_up", "50.84", ">= 45 and <= 55 uA", "met"
   "drive", "slow_bcs", "drive_dn", "50.11", ">= 45 and <= 55 uA", "met"
   "drive", "fast_wcs", "drive_up", "53.24", ">= 45 and <= 55 uA", "met"
   "drive", "fast_wcs", "drive_dn", "52.33", ">= 45 and <= 55 uA", "met"

Every row is met at every crossing. The detector is ready again within
0.67 ns of the later edge, the longest at slow_hot_low and slow_bcs. The
wide bench keeps its sign and order at its points at every crossing, with
2.91 fC as its smallest step, at slow_cold_high; between its points near
8.5 ns the charge is flat over a few tenths of a nanosecond at slow_hot_low
(design failures, section 9.7). The inl bench reads steps from 46.71 uA at
slow_bcs to 54.42 uA at fast_wcs, and the charge at zero phase from
-0.732 fC at slow_hot_low to +0.724 fC at fast_cold_high. The startup bench
finds an operating point at full supply at fast_cold_high, which it did
not on the circuits of design failures, section 8.3; the cause of the
difference has not been probed.
