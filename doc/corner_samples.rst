Mismatch samples at the slow and fast corners
=============================================

The specification's mismatch rows run five fixed-seed samples at the typical corner. We ran the same
five seeds once by hand at the slow and fast corners, at 25 C and 3.3 V, where the trim is made, on
the extracted ring with the gap loads of 3.7 um:

    signoff sim signoff/ishi_tick.toml clock --corner slow --at temp=25 --at vdd=3.3 --samples 5
    signoff sim signoff/ishi_tick.toml clock --corner fast --at temp=25 --at vdd=3.3 --samples 5

(2026-12-25, on the sources of commit 25c7a95). Each sample is a whole trim search on the whole macro, then
the final window on the same transient, as in the clock bench at typ.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Trim error
     - high_diff
     - Gaps
     - Duty
   * - slow, nominal
     - 53
     - +0.08%
     - +0.027 ns
     - 1.65, 1.67 ns
     - 41.6, 41.7%
   * - slow, 1
     - 53
     - -0.32%
     - -0.056 ns
     - 1.71, 1.67 ns
     - 41.4, 41.7%
   * - slow, 2
     - 55
     - +0.23%
     - +0.126 ns
     - 1.67, 1.63 ns
     - 42.1, 41.4%
   * - slow, 3
     - 54
     - +0.15%
     - -0.020 ns
     - 1.63, 1.66 ns
     - 41.7, 41.8%
   * - slow, 4
     - 53
     - -0.55%
     - +0.213 ns
     - 1.72, 1.63 ns
     - 42.2, 41.1%
   * - slow, 5
     - 53
     - -0.47%
     - +0.028 ns
     - 1.68, 1.72 ns
     - 41.6, 41.5%
   * - fast, nominal
     - 10
     - +0.68%
     - -0.142 ns
     - 1.30, 1.31 ns
     - 43.1, 43.8%
   * - fast, 1
     - 10
     - +0.10%
     - -0.256 ns
     - 1.33, 1.32 ns
     - 42.7, 44.0%
   * - fast, 2 (see below)
     - 11
     - +0.22%
     - -0.055 ns
     - 1.30, 1.30 ns
     - 43.3, 43.6%
   * - fast, 3
     - 10
     - -0.54%
     - -0.210 ns
     - 1.29, 1.32 ns
     - 43.0, 44.0%
   * - fast, 4
     - 10
     - -0.12%
     - +0.020 ns
     - 1.35, 1.28 ns
     - 43.5, 43.4%
   * - fast, 5
     - 10
     - +0.25%
     - -0.110 ns
     - 1.33, 1.37 ns
     - 43.0, 43.5%

The five samples' sigma of high_diff is 0.110 ns at slow and 0.112 ns at fast, against 0.115 ns at
typ in the whole run (the README's table), all under the 0.17 ns that puts the 0.5 ns limit three
sigma away. At fast the samples' mean sits 0.12 ns below zero, beside the nominal run's -0.14 ns,
so the worst sample, -0.256 ns, keeps 0.24 ns of the limit. Every sample trims at least four codes
from either end: codes 53 to 55 at slow and 10 to 11 at fast.

Sample 2 at fast stopped during its fifth trial (timestep too small on vdd at 3.12 us). We ran the
same sample again with the bench's command in a scratch folder, on the header that signoff wrote
for it with ``rshunt=1e12`` added to its ``.option`` line (1 Tohm from every node to ground), and it
ran through; the row above is that run. The clock bench in CI keeps the project's options, under
which the five typical samples and the fifteen corner points ran through in the whole runs of
2026-12-25; the stop is listed with the power-up bench's in the failure note "Bench traps met while
building the benches".
