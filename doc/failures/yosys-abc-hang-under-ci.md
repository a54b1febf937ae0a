# Encoder benches: Yosys hung under CI

## What failed

The first CI run with the encoder's reset and flow benches (commit e4c33a2, `.ci/run` on a clean clone with `env -i`) stalled for about 20 minutes in both benches. Each had started `yosys -c rtl/synth.tcl`, which sat at no CPU time until the processes were stopped, and both benches then gave no value. The same benches had passed in `signoff sim` from an interactive shell.

## Cause

Both scripts pointed TMPDIR into their run folder, a path of more than 45 characters under `build/signoff/`. Yosys's ABC step hangs with such a TMPDIR when TERM is unset or dumb, as it is under `env -i`. The Makefile's own synthesis already set TMPDIR=/tmp and was not affected.

## Fix

`rtl/reset_test.sh` and `rtl/flow/run.sh` give Yosys a short TMPDIR of their own from `mktemp -d /tmp/saarl.XXXXXX`, removed on exit. Both benches ran under `env -i` by hand, and the CI runs of commits 806f81e and ebf1519 gave their figures (0 unknown outputs, 0 routing violations, 1.573 ns setup and 0.919 ns hold slack).
