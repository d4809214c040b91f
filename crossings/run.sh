#!/bin/sh
# okadrop crossings: each block's shortest bench once at the specification's crossings, outside
# CI (make crossings). Runs every bench at every corner, never stopping at a failure, with
# `signoff sim` on crossings/okadrop_crossings.toml; signoff judges, this records.
#
#   build/crossings/BENCH/CORNER/     signoff's run folder (decks, ngspice and post logs)
#   build/crossings/BENCH.CORNER.txt  what signoff printed, and its exit status
#   build/crossings/summary.txt       every bench x corner: exit status, time, what signoff
#                                     printed (figures, row verdicts, errors), the figures as
#                                     the deck and its script printed them, and a closing list
#                                     of every run that did not end in met rows and exit 0
#
# ss_cold and ff_hot are the locked corners beside the crossings, for comparison; the slow and
# cold crossing is ss_cold itself. Every bench runs with nominal devices (SAMPLES=0, the
# default), so the mismatch rows (rx_sens's, link_prbs's hold margin and mismatch errors) are
# left out there; SAMPLES=N runs N fixed-seed mismatch samples a corner instead (make
# crossings-drawn: rx_sens with 20 at the two low-supply crossings).
# J cores (default 2), one bench and corner at a time.
set -u
CONFIG=${CONFIG:-crossings/okadrop_crossings.toml}
OUT=${OUT:-build/crossings}
BENCHES=${BENCHES:-tx_tau schmitt_dc amp_dc rx_sens link_edges link_prbs}
CORNERS=${CORNERS:-ss_cold ff_hot ff_hot_1v62 ss_cold_rclow ff_hot_rchigh ss_hot_1v62 tt_cold_1v62}
SIGNOFF=${SIGNOFF:-signoff}
J=${J:-2}
SAMPLES=${SAMPLES:-0}
# A met row as signoff prints it: "row NAME, met: ..." or "row NAME, met on the schematic: ...".
met_row='^row .*, met[: ]'

mkdir -p "$OUT"
sum=$OUT/summary.txt
fails=$OUT/failures.tmp
: > "$fails"
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
dirty=$(git status --porcelain -- cells benches line signoff crossings 2>/dev/null | head -1)
begin=$(date +%s)
{
  echo "okadrop crossings: $(date -u '+%Y-%m-%d %H:%M UTC'), commit $commit${dirty:+ (with uncommitted changes)}"
  echo "configuration $CONFIG; benches: $BENCHES; corners: $CORNERS"
  echo "figures from the netlists the configuration names: the drawn core, extracted, in the benches that instantiate it (link_prbs, link_edges, link_eye, rx_sens); the leaf schematics with their wire loads in the block benches"
  echo
} > "$sum"

for bench in $BENCHES; do
  extra="--samples $SAMPLES"
  for corner in $CORNERS; do
    log=$OUT/$bench.$corner.txt
    t0=$(date +%s)
    $SIGNOFF sim "$CONFIG" "$bench" --corner "$corner" $extra --out "$OUT/$bench/$corner" -j "$J" > "$log" 2>&1
    rc=$?
    t=$(( $(date +%s) - t0 ))
    echo "exit $rc" >> "$log"
    echo "$bench at $corner: exit $rc, ${t} s"
    {
      echo "== $bench at $corner${extra:+ ($extra)}: exit $rc, ${t} s"
      sed 's/^/  /' "$log"
      # The deck's and its script's own "name = value" lines, in full (signoff's first line
      # shortens long lists).
      for d in "$OUT/$bench/$corner"/spec/"$bench"/*/; do
        [ -d "$d" ] || continue
        printf '  figures as printed, %s:' "$(basename "$d")"
        cat "$d"run.log "$d"post.log 2>/dev/null |
          awk '/^[A-Za-z][A-Za-z0-9_]* *= *[-+0-9.]/ { printf " %s=%s", $1, $3 }'
        echo
      done
      echo
    } >> "$sum"
    # A run is listed when signoff exits non-zero or prints a row that is not met.
    # signoff's lines other than its figures, its met rows and its closing line are kept.
    if [ "$rc" -ne 0 ] || grep '^row ' "$log" | grep -vq "$met_row"; then
      { echo "$bench at $corner: exit $rc"
        grep -v "^$bench $corner[ :]\|$met_row\|^Not a sign-off\|^exit " "$log" | sed 's/^/  /'
      } >> "$fails"
    fi
  done
done

{
  echo "== not met, void or non-zero exit (signoff's words)"
  if [ -s "$fails" ]; then cat "$fails"; else echo "none"; fi
  echo
  echo "total $(( $(date +%s) - begin )) s"
} >> "$sum"
rm -f "$fails"
echo "summary: $sum"
