# CI over its 120 minutes: the macro's last runs wait for the margin samples

Seen: the CI run of the landing machine stopped at its 120-minute limit. `signoff run signoff/yarrow.toml` took
7,149 s (spec 6,787 s, then the planted standby fault 314 s), and the decoder bench that came after it was cut
off. Its log of run times (longest run of each bench at each corner): macro 2,958 to 3,239 s at the five
corners, 2,326 and 2,454 s at the two 1.2 V points, margin 236 to 298 s a sample, active 1,105 s, standby 299 s.

Cause: signoff queues runs in the order of the limits file's rows. The five macro corners start at once with
three margin samples beside them; the 80 samples outlast the macro runs (about 270 job-minutes on three cores,
then the rest on eight); standby, active and the two 1.2 V macro points start only when the samples are done,
and the 1.2 V points then run alone for about 40 minutes. The drawn sense core's sign-off ran beside on two
more jobs for the first 15 to 17 minutes, so ten runs shared eight cores. In that CI run's folders the run
folders of standby, active and both 1.2 V points were opened within one second of each other, 17 minutes after
the last macro corner ended.

Measured here (copies of the decks signoff wrote, the first 1.5 us of the macro at tt, ngspice time):
- one run alone 155 s (9,667 iterations, 1,966 accepted and 609 rejected timepoints, 3.70 GB);
- four at once 144 to 150 s each; five macro runs with three margin samples beside them 196 to 207 s each,
  so eight runs at once cost about 1.3 times the time of one;
- itl4 = 40 in place of 10: the same 9,667 iterations and 609 rejected timepoints, so the rejections come from
  the truncation-error test, not from Newton failures (a probe only; the benches keep ngspice's defaults);
- `tran 10n` in place of `5n` (a 10 ns largest step): 1,853 accepted timepoints against 1,966, 6% fewer; left
  as it is.
- a deck of one kit nfet holds 26 MB, 500 hold 404 MB (the same with 500 different widths), 1,000 hold 783 MB:
  about 0.76 MB an instance. The kit's nfet subcircuit holds 48 model bins whose parameters depend on the
  instance's size, which is the likely reason. A macro run's 4,942 kit devices hold 3.7 to 3.8 GB (VmRSS
  3.80 GB). Seven runs at once (five corners and the two 1.2 V points) need about 27 GB against the
  machine's 23 GB.

Fix (attempt of this run): .ci/run starts the macro's configuration alone on all the jobs. The sense core's
sign-off and the decoder bench start when signoff opens the run folder of a 1.2 V macro point (or when the
macro's sign-off ends), each on a third of the jobs, so they fill the cores that the last four large runs leave
idle instead of slowing the five macro corners. The margin, standby and active benches turn on device bypass
as the macro bench does (the time steps stay as they are; see macro_bench_time.md).

Result (whole CI run on a clean clone, 2026-12-25 from 00:20 UTC, 8 jobs; builds and short simulations of
other work at the lowest priority ran on the machine beside it): 6,507 s. Macro 2,883 to 3,031 s at
the five corners and 2,520 and 2,689 s at 1.2 V, margin 179 to 242 s a sample (80), snm about 1 s, standby
365 s, decoder 136 to 182 s a corner, the sense core's 80 runs 21 to 40 s each; its sign-off started at
3,648 s, when the 1.2 V points did. The five macro corners ended near 3,000 s, the last margin samples
and snm about 650 s later. The active bench timed out: its operating point alone took about 600 s, and its
transient had not ended at the bench's 20 minutes (signoff: no value, so the row failed and the run ended
SIGNOFF FAIL).

Fix: the active bench starts from initial conditions as the macro does (active_start.sp holds the array's
words and the latches; every other node starts at 0 V and settles in the two clocks before the first access,
outside the current's window): 8.5 minutes alone at tt, 61.16 uA, all 128 bits read right.

The next whole CI run on a clean clone (2026-12-25 from 02:25 UTC, nothing else running): 5,552 s, SIGNOFF OPEN
for the macro (every row built is met) and SIGNOFF PASS for the sense core. Macro 2,676 to 2,833 s at the
corners and 2,049 and 2,187 s at 1.2 V, margin 147 to 198 s a sample, active 521 s, standby 230 s, decoder
101 to 128 s; the last four large runs started at 3,228 s, about 6 minutes after the last macro corner.

Still open: the macro runs over its 35-minute budget and holds 3.8 GB against 3 GB (`ci_time`,
`macro_memory`). With five large runs at most at once, the whole sign-off takes at least one macro run at
the corners plus one at 1.2 V, 90 minutes or more here; only a macro run of 3 GB or less lets all seven start
together.

A whole CI run with the drawn sense core extracted in every bench (clean clone of commit 81a8f4f, 2026-12-25
from 05:57 UTC, with the logic bench, the OpenROAD flow and other runs beside it): 5,823 s. Macro 2,683 to
2,827 s at the corners and 2,029 and 2,190 s at 1.2 V, margin 151 to 224 s a sample, active 541 s, standby
426 s, decoder 108 to 115 s; the last four large runs started at 3,339 s. The extracted cells cost little
time; the run failed on supply_current (notes/sense_core_extracted_in_margin.md), and the benches went back to
the schematics.

The whole CI run on a clean clone of commit 45e1325 (2026-12-25 from 08:50 UTC, schematic benches, with the
logic, flow and model benches added): 5,681 s, SIGNOFF PASS for both configurations. Macro 2,236 to 2,458 s
at the corners and 2,412 and 2,564 s at 1.2 V (these started at 2,930 s), margin 141 to 204 s a sample, model
440 to 584 s a corner, active 807 s, standby 404 s, flow 244 s, logic 2 s, decoder 145 to 193 s.

## Fourteen runs on eight cores: time-outs in the tail (2026-12-26)

Seen: the whole CI run on a clean clone of commit 3688688 (2026-12-26 from 09:34 UTC, 8 jobs, nothing else
running) took 8,232 s and failed. The macro ran 3,120 to 3,234 s at the five corners, margin 235 to 296 s a
sample, so the machine ran these about 1.4 times slower than the run of 45e1325. At 4,421 s signoff opened the
1.2 V points, standby, active and four model runs together, all eight jobs; the old trigger (a 1.2 V folder)
started the sense core's sign-off on four more jobs and the decoder bench on two, so fourteen single-thread
runs shared eight cores for about twenty minutes. Four of the model bench's latch decks passed their 420 s,
standby its 12 minutes, and the decoder bench at ff_hot and sf_cold its 5 minutes: model_code and
standby_current had no value (SIGNOFF FAIL, and the planted standby fault could then catch nothing), and the
decoder bench failed. Every run that finished gave its figure; the sense core signed off PASS at 7,850 s.

Cause: the trigger assumed that the 1.2 V points start alone; since the model, logic and flow benches came in,
signoff starts them with the 1.2 V points, standby and active, and they fill the jobs for about eighteen
minutes.

Fix: .ci/run starts the late configurations when a 1.2 V folder is open and at most a quarter of the jobs still
hold a run of the macro's configuration (it counts the run folders in which a live process works), and gives
the sense core's sign-off the jobs left free less one for the decoder bench. No run waits for a core any more;
the CPU-minutes stay what they were, and the tail now holds the sense core's sign-off after the model bench
instead of beside it.

Result: the whole CI run on a clean clone of commit 9080276 (2026-12-26 from 11:52 UTC, 8 jobs, nothing else
running) took 7,098 s, green, SIGNOFF PASS for both configurations. The late configurations started at 4,814 s,
when the macro's configuration held only its two 1.2 V runs; no more than eight runs went at once. Macro 2,714
to 2,867 s at the corners and 2,226 and 2,420 s at 1.2 V, margin 225 to 271 s a sample, model 346 to 424 s a
corner, active 578 s, standby 641 s (its time-out is 12 minutes), flow 178 s, the sense core's sign-off 2,150 s
(its runs 133 to 188 s each), decoder 145 to 289 s a corner. Every figure that both runs gave is the same to the
last digit. The standby bench, at 10.7 minutes with the sense core extracted, is the nearest to its time-out.
