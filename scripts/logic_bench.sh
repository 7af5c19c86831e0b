#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

OUT=${SIGNOFF_DIR:-build/logic}
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
YOSYS=${YOSYS:-yosys}
SIMCELLS=$(yosys-config --datdir)/simcells.v
FSM=rtl/lg_trim_fsm.sv
MODEL=rtl/lg_amp_model.sv

mkdir -p "$OUT"
status=0

compile() {
  local name=$1 top=$2
  shift 2
  if ! "$IVERILOG" -g2012 -Wall -Wno-timescale -s "$top" -o "$OUT/$name.vvp" "$@" > "$OUT/$name.compile.log" 2>&1; then
    tail -n 20 "$OUT/$name.compile.log"
    echo "logic: compile of $name failed"
    return 1
  fi
}

# The time-outs are a last resort, each bench stops itself by clock count.
run() {
  local name=$1 seconds=$2 rc
  timeout "$seconds" "$VVP" -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1
  rc=$?
  if [ "$rc" -ne 0 ]; then
    tail -n 20 "$OUT/$name.log"
    echo "logic: $name ended with exit code $rc"
    return 1
  fi
  if grep -qE '^(ERROR|VVP error)' "$OUT/$name.log"; then
    grep -E '^(ERROR|VVP error)' "$OUT/$name.log"
    echo "logic: $name reported an error"
    return 1
  fi
}

# the one line NAME = N of a log, or nothing
figure() {
  local name=$1 log=$2
  [ -f "$log" ] || return 0
  [ "$(grep -cE "^$name = [0-9]+$" "$log")" -eq 1 ] || return 0
  sed -n "s/^$name = \([0-9]*\)$/\1/p" "$log"
}

# SEARCH BENCH
# runs in the background next to the reset tests, so at most two simulators at a time
compile bench lg_trim_fsm_tb benches/logic/lg_trim_fsm_tb.sv "$FSM" "$MODEL" || status=1
bench_pid=
if [ -f "$OUT/bench.vvp" ]; then
  run bench 900 &
  bench_pid=$!
fi

# RESET TEST ON THE RTL
# In RTL an unknown condition takes the else branch of an if, so an X can be hidden here.
compile reset_rtl lg_trim_fsm_reset_tb benches/logic/lg_trim_fsm_reset_tb.sv "$FSM" "$MODEL" \
  && run reset_rtl 300 || status=1

# RESET TEST ON THE GATE NETLIST
# Yosys' own simulation cells carry an X through every gate and mux select, as the
# synthesised logic would, so this run catches the X that the RTL run can hide.
GATES=$OUT/lg_trim_fsm_gates.v
if TMPDIR=/tmp "$YOSYS" -q -l "$OUT/gates.yosys.log" \
     -p "read_slang $FSM; hierarchy -check -top lg_trim_fsm; synth -top lg_trim_fsm; check -assert; write_verilog -noexpr -noattr $GATES" \
     > /dev/null 2>&1; then
  compile reset_gates lg_trim_fsm_reset_tb benches/logic/lg_trim_fsm_reset_tb.sv "$GATES" "$SIMCELLS" "$MODEL" \
    && run reset_gates 300 || status=1
else
  tail -n 20 "$OUT/gates.yosys.log"
  echo "logic: synthesis of lg_trim_fsm failed"
  status=1
fi

if [ -n "$bench_pid" ]; then
  wait "$bench_pid" || status=1
fi

# FIGURES
failures=$(figure failures "$OUT/bench.log")
unknown_rtl=$(figure unknown_outputs "$OUT/reset_rtl.log")
unknown_gates=$(figure unknown_outputs "$OUT/reset_gates.log")
grep -hE '^(cases|samples) = ' "$OUT/bench.log" "$OUT/reset_rtl.log" "$OUT/reset_gates.log" 2>/dev/null \
  | sed 's/ = /: /g'

if [ -n "$unknown_rtl" ] && [ -n "$unknown_gates" ]; then
  echo "unknown output bits: $unknown_rtl in RTL, $unknown_gates in gates"
  unknown=$((unknown_rtl + unknown_gates))
else
  echo "logic: a reset test gave no unknown_outputs line"
  unknown=
  status=1
fi
[ -n "$failures" ] || { echo "logic: the search bench gave no failures line"; status=1; }

[ -n "$failures" ] && echo "failures = $failures"
[ -n "$unknown" ] && echo "unknown_outputs = $unknown"
exit $status
