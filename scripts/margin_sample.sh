#!/usr/bin/env bash
# One mismatch sample of the margin bench, outside sign-off: too long for CI (see signoff/pending).
# Usage: scripts/margin_sample.sh [corner process, default tt] [seed, default 1] [vdd] [temp]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
process=${1:-tt}
seed=${2:-1}
vdd=${3:-1.8}
temp=${4:-27}
run="$root/build/margin/${process}_seed${seed}"
mkdir -p "$run"

# ngspice start-up: one thread, no model check, no progress lines
cat > "$run/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT

# deck: kit models with mismatch, leaf netlists, the bench with its includes read in and the root filled in
python3 - "$root" "$run/run.sp" "$process" "$seed" "$vdd" "$temp" <<'PY'
import os, pathlib, re, sys
root, target, process, seed, vdd, temp = sys.argv[1:]
def read(path):
    lines = []
    for line in pathlib.Path(path).read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            lines += read(pathlib.Path(path).parent / match[1])
        else:
            lines.append(line.replace("$ROOT", root))
    return lines
body = read(pathlib.Path(root, "benches/margin.sp"))[1:]
leaves = [f".include {leaf}" for leaf in sorted(pathlib.Path(root, "build/xschem").glob("*.spice"))]
head = [f"* margin sample: {process}, seed {seed}, {vdd} V, {temp} C",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}_mm",
        f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".option seed={seed}", f".param vdd={vdd}", f".temp {temp}"]
pathlib.Path(target).write_text("\n".join(head + leaves + body) + "\n")
PY

echo "margin sample: running ngspice in $run"
(cd "$run" && SPICE_USERINIT_DIR="$run" ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed; see $run/run.log"; exit 1; }
echo "margin sample: measuring"
python3 -m yarrow.margin "$run" | tee "$run/figures.txt"
