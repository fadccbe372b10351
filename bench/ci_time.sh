#!/usr/bin/env bash
# CI-time benchmark: clone this repository at REV into a temporary folder, run .ci/run there pinned to two cores
# (taskset -c CORES, JOBS = number of cores) with an empty HOME and CI=true, and write the per-stage seconds, the
# per-test-file times and the CPU time of that run to reports/ci_time.md (with the commit and the core count). Before
# and after each run, bench/refcost.py times bench/reference.sp on the run's cores: the run's CPU seconds divided by
# the mean of both are its cost in reference units, a figure that compares across hosts (budget in tech/spec.toml
# [ci]).
#   bash bench/ci_time.sh [--rev REV] [--cores 0,1] [--out reports/ci_time.md] [--label TEXT]
#   bash bench/ci_time.sh --against OLDREV [--cores-against 2,3] ...
#       the same for OLDREV at the same time on other cores: both runs see the same machine noise, and the report
#       compares them stage by stage as ratios (REV / OLDREV)
#   bash bench/ci_time.sh --from-log LOG --wall S --rc N [--commit C] [--cores 0,1] [--out F] [--label TEXT]
#       the report of a run whose log is kept (e.g. one started by hand)
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
cores=0,1; cores_b=2,3; out=$here/reports/ci_time.md; label=""; rev=HEAD; against=""; fromlog=""; wall=""; rc=""
commit=""
while [ $# -gt 0 ]; do
  case $1 in
    --cores) cores=$2; shift 2;;
    --cores-against) cores_b=$2; shift 2;;
    --against) against=$2; shift 2;;
    --out) out=$2; shift 2;;
    --label) label=$2; shift 2;;
    --rev) rev=$2; shift 2;;
    --from-log) fromlog=$2; shift 2;;
    --wall) wall=$2; shift 2;;
    --rc) rc=$2; shift 2;;
    --commit) commit=$2; shift 2;;
    *) echo "ci_time.sh: unknown argument $1 (see the head of bench/ci_time.sh)" >&2; exit 2;;
  esac
done
count() { echo "$1" | tr ',' '\n' | wc -l; }

# the numbers of one run: "stage<TAB>seconds" lines (stages of .ci/run, then pytest's test files, then jobs)
numbers() {   # log
  awk '/^=== done in/ {print "stage: " st "\t" $4} /^=== / && !/^=== done/ {sub(/^=== /, ""); st = $0}' "$1"
  awk '/time per stage/ {on = 1; next} on && /s  tests\// {print $3 "\t" $1} on && /in all/ {on = 0}' "$1"
  awk '/^=+ background jobs/ {on = 1; next} on && /^=/ {on = 0} on && NF >= 5 {print "job: " $5 "\t" $3}' "$1"
}

section() {   # title log wall rc cpu-file commit cores [reference-time-file]
  local title=$1 log=$2 wall=$3 rc=$4 cpu=$5 c=$6 cr=$7 ref=${8:-} n
  n=$(count "$cr")
  echo "## $title: commit $c, \`taskset -c $cr\`, JOBS=$n"
  echo
  echo "Exit code $rc, wall **$wall s** ($(awk -v s="$wall" 'BEGIN {printf "%.1f", s / 60}') min)."
  if [ -s "$cpu" ]; then
    local busy
    busy=$(awk -v w="$wall" -v n="$n" '/cpu user/ {printf "%.0f", 100 * ($3 + $6) / (w * n)}' "$cpu")
    echo "CPU time of the run and its children: $(cat "$cpu") (the $n cores busy $busy % of the wall time)."
    if [ -n "$ref" ] && [ -s "$ref" ] && [ -s "$ref"2 ]; then
      awk -v a="$(cat "$ref")" -v b="$(cat "$ref"2)" '/cpu user/ {r = (a + b) / 2; printf "Cost: **%.0f reference units** (%.0f CPU-s / %.2f CPU-s, the mean of bench/reference.sp on the same cores just before (%.2f) and just after (%.2f) the run).\n", ($3 + $6) / r, $3 + $6, r, a, b}' "$cpu"
    fi
  fi
  grep -E "^CI cost: " "$log" | tail -n 1 | sed 's/^/.ci\/run: /' || true
  echo
  echo "| stage, test file (setup + call + teardown of its tests) or background job (wall) | s |"
  echo "|---|---:|"
  numbers "$log" | awk -F'\t' '{print "| " $1 " | " $2 " |"}'
  echo
  echo '```'
  awk '/slowest .* durations/ {on = 1; next} on && /^(=|$)/ {on = 0} on' "$log" | head -12
  awk '/^=+ background jobs/ {on = 1; print; next} on && /^=/ {on = 0} on' "$log"
  tail -n 6 "$log"
  echo '```'
  echo
}

header() {
  echo "# CI time: .ci/run on a clean clone, $(count "$cores") cores"
  echo
  echo "Made by \`bash bench/ci_time.sh$*\`${label:+ ($label)}: empty HOME, CI=true; host $(nproc --all) cores,"
  echo "$(date -u +%Y-%m-%d). Budget: the specification's 60 minutes on 2 cores, in reference units in tech/spec.toml"
  echo "[ci]."
  echo
}

if [ -n "$fromlog" ]; then
  [ -n "$wall" ] && [ -n "$rc" ] || { echo "ci_time.sh: --from-log needs --wall and --rc" >&2; exit 2; }
  { header " --from-log"; section "Run" "$fromlog" "$wall" "$rc" /dev/null "$commit" "$cores"; } >"$out.tmp"
  mv "$out.tmp" "$out"
  echo "ci_time.sh: -> $out"
  exit 0
fi

command -v taskset >/dev/null || { echo "ci_time.sh: taskset is missing (apt-get install util-linux)" >&2; exit 2; }
[ -x /usr/bin/time ] || { echo "ci_time.sh: /usr/bin/time is missing (apt-get install time)" >&2; exit 2; }
: "${PDK_ROOT:?ci_time.sh: PDK_ROOT must point at the folder holding sky130A}"
tmp=$(mktemp -d /tmp/ci_time.XXXXXX)

run_one() {   # tag rev cores: clone, run, leave log / wall / rc / cpu / commit in $tmp/<tag>.*
  local tag=$1 r=$2 cr=$3 d=$tmp/$1 t0 rc
  git clone -q "$here" "$d"
  git -C "$d" checkout -q "$(git -C "$here" rev-parse "$r")"
  git -C "$d" rev-parse --short HEAD >"$tmp/$tag.commit"
  mkdir -p "$tmp/$tag.home"
  # the host's speed on these cores now: bench/refcost.py of this checkout (an older commit may not have it)
  taskset -c "$cr" "$here/.venv/bin/python" "$here/bench/refcost.py" reference --out "$tmp/$tag.ref" \
    --wd "$tmp/$tag.refwd"
  echo "ci_time.sh: $tag = commit $(cat "$tmp/$tag.commit") in $d on cores $cr; log $tmp/$tag.log"
  t0=$(date +%s)
  set +e
  ( cd "$d" && env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="${FLOW_HOME:-}" PDK="${PDK:-}" \
      PYTHON_EXE="${PYTHON_EXE:-}" HOME="$tmp/$tag.home" CI=true JOBS="$(count "$cr")" TMPDIR=/tmp \
      taskset -c "$cr" /usr/bin/time -f "cpu user %U s, system %S s" -o "$tmp/$tag.cpu" bash .ci/run ) \
      >"$tmp/$tag.log" 2>&1 </dev/null
  rc=$?
  set -e
  echo $(( $(date +%s) - t0 )) >"$tmp/$tag.wall"
  taskset -c "$cr" "$here/.venv/bin/python" "$here/bench/refcost.py" reference --out "$tmp/$tag.ref2" \
    --wd "$tmp/$tag.refwd2"
  echo $rc >"$tmp/$tag.rc"
}

if [ -n "$against" ]; then
  run_one new "$rev" "$cores" &
  pa=$!
  run_one old "$against" "$cores_b" &
  pb=$!
  wait $pa $pb || true
else
  run_one new "$rev" "$cores"
fi
{
  if [ -n "$against" ]; then
    header " --rev $rev --against $against"
    echo "## Side by side (the same time, the same machine; ratio = $(cat "$tmp/new.commit") / $(cat "$tmp/old.commit"))"
    echo
    echo "| | $(cat "$tmp/old.commit") s | $(cat "$tmp/new.commit") s | ratio |"
    echo "|---|---:|---:|---:|"
    printf 'wall of .ci/run\t%s\t%s\n' "$(cat "$tmp/old.wall")" "$(cat "$tmp/new.wall")" \
      | awk -F'\t' '{printf "| %s | %s | %s | %.2f |\n", $1, $2, $3, $3 / $2}'
    units() { awk -v a="$(cat "$tmp/$1.ref")" -v b="$(cat "$tmp/$1.ref2")" '/cpu user/ {printf "%.0f", 2 * ($3 + $6) / (a + b)}' "$tmp/$1.cpu"; }
    printf 'cost in reference units (CPU-s / bench/reference.sp CPU-s)\t%s\t%s\n' "$(units old)" "$(units new)" \
      | awk -F'\t' '{printf "| %s | %s | %s | %.2f |\n", $1, $2, $3, $3 / $2}'
    join -t $'\t' -a1 -a2 -e - -o 0,1.2,2.2 <(numbers "$tmp/old.log" | sort -t $'\t' -k1,1) \
      <(numbers "$tmp/new.log" | sort -t $'\t' -k1,1) \
      | awk -F'\t' '{r = ($2 != "-" && $3 != "-" && $2 > 0) ? sprintf("%.2f", $3 / $2) : "-";
                      print "| " $1 " | " $2 " | " $3 " | " r " |"}'
    echo
    section "After" "$tmp/new.log" "$(cat "$tmp/new.wall")" "$(cat "$tmp/new.rc")" "$tmp/new.cpu" \
      "$(cat "$tmp/new.commit")" "$cores" "$tmp/new.ref"
    section "Before" "$tmp/old.log" "$(cat "$tmp/old.wall")" "$(cat "$tmp/old.rc")" "$tmp/old.cpu" \
      "$(cat "$tmp/old.commit")" "$cores_b" "$tmp/old.ref"
  else
    header " --rev $rev"
    section "Run" "$tmp/new.log" "$(cat "$tmp/new.wall")" "$(cat "$tmp/new.rc")" "$tmp/new.cpu" \
      "$(cat "$tmp/new.commit")" "$cores" "$tmp/new.ref"
  fi
} >"$out.tmp"
mv "$out.tmp" "$out"
rc=$(cat "$tmp/new.rc")
echo "ci_time.sh: rc $rc, $(cat "$tmp/new.wall") s -> $out"
exit "$rc"
