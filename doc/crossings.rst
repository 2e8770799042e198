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

The circuit of the present design was run at the crossings as follows.
The blind bench ran at all eight by ``signoff sim crossings/drumcp.toml
blind --corner CROSSING`` on the circuits of commit 310b8de (drawn core
extracted, other blocks on their schematics), and ``python3
doc/crossings_table.py blind`` printed the table below.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "blind", "slow_cold_high", "blind_zone", "0.3811", "<= 0.7 ns", "met"
   "blind", "slow_hot_low", "blind_zone", "0.6272", "<= 0.7 ns", "met"
   "blind", "fast_hot_low", "blind_zone", "0.3943", "<= 0.7 ns", "met"
   "blind", "fast_cold_high", "blind_zone", "0.2667", "<= 0.7 ns", "met"
   "blind", "typical_wcs", "blind_zone", "0.3996", "<= 0.7 ns", "met"
   "blind", "typical_bcs", "blind_zone", "0.3987", "<= 0.7 ns", "met"
   "blind", "slow_bcs", "blind_zone", "0.6168", "<= 0.7 ns", "met"
   "blind", "fast_wcs", "blind_zone", "0.2826", "<= 0.7 ns", "met"

The detector is ready again within 0.63 ns of the later edge at every
crossing, the longest at slow_hot_low and slow_bcs.

The wide bench ran at the eight crossings and the inl bench at
slow_hot_low by the same command on the same circuits. The inl bench was
started at the other seven crossings too, but those runs were stopped
unfinished to leave the machine to a CI run, so they have no figure.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

   "wide", "slow_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_cold_high", "wide_monotonic", "41.47", ">= 0 fC", "met"
   "wide", "slow_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_hot_low", "wide_monotonic", "11.76", ">= 0 fC", "met"
   "wide", "fast_hot_low", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_hot_low", "wide_monotonic", "39.81", ">= 0 fC", "met"
   "wide", "fast_cold_high", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_cold_high", "wide_monotonic", "51.27", ">= 0 fC", "met"
   "wide", "typical_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_wcs", "wide_monotonic", "37.48", ">= 0 fC", "met"
   "wide", "typical_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "typical_bcs", "wide_monotonic", "43.71", ">= 0 fC", "met"
   "wide", "slow_bcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "slow_bcs", "wide_monotonic", "34.12", ">= 0 fC", "met"
   "wide", "fast_wcs", "wide_sign", "0", "<= 0 points", "met"
   "wide", "fast_wcs", "wide_monotonic", "34.78", ">= 0 fC", "met"
   "inl", "slow_hot_low", "inl", "0.2534", "<= 2 %FS", "met"
   "inl", "slow_hot_low", "step_min", "48.01", ">= 45 uA", "met"
   "inl", "slow_hot_low", "step_max", "53", "<= 55 uA", "met"
   "inl", "slow_hot_low", "charge_zero", "-0.6457", ">= -1 and <= 1 fC", "met"

The wide sweep keeps its sign and order from -9 to +9 ns at every crossing
that ran, slow_hot_low included, where the detector of commit 7257b0a lost
the -9 ns edge.

The buffer bench with the class-AB output stage reads 72.11 to 76.00 deg
at the eight crossings, and the startup bench is met at seven of them with
0.64 to 3.06 us. At fast_cold_high the startup bench finds no operating
point at full supply, so that crossing has no startup figure (design
failures, section 8.3, and ``signoff/pending``). These figures come from
``signoff sim crossings/drumcp.toml buffer`` and ``startup`` at each
crossing with the buffer of commit 310b8de and the overlap stretch of
commit 4079d33, whose restoring NAND and 22 kohm the present pump no
longer has (design failures, sections 7.10 and 7.12).
The regulator and drive benches have not been run at the crossings on the
present circuit. Their figures below are those of commit 7257b0a, with
the detector's rppd reset delay and the class-A buffer.

.. csv-table::
   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"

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
