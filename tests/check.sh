#!/usr/bin/env bash
# make check: unit tests, library, sign-off and the pending list
set -u
cd "$(dirname "$0")/.."
mkdir -p build/check
passed=0
failed=0

# wall time of each step, printed with its result
step_start=$SECONDS
record() {
    local seconds=$((SECONDS - step_start))
    step_start=$SECONDS
    if [ "$2" -eq 0 ]; then
        passed=$((passed + 1))
        echo "check: $1 passed in $seconds s"
    else
        failed=$((failed + 1))
        echo "check: $1 FAILED in $seconds s"
    fi
}

# add a suite's own counts; a missing summary, or an exit status with no failure named, fails once more
add_counts() {
    local what=$1 status=$2 suite_passed=$3 suite_failed=${4:-0} log=$5
    if [ -z "$suite_passed" ]; then
        echo "check: $what ended without a summary (exit $status); see $log"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
    if [ "$status" -ne 0 ] && [ "$suite_failed" -eq 0 ]; then
        echo "check: $what exited $status with no failure named"
        failed=$((failed + 1))
    fi
}

# extracted netlists
echo "check: extracting netlists"
make --no-print-directory netlists > build/check/netlists.log 2>&1
record netlists $?

# unit tests, counted one by one
echo "check: unit tests"
rm -f build/check/unit-transients.log
APEX_DRIFT_TRANSIENT_LOG=$PWD/build/check/unit-transients.log build/bin/unit_tests > build/check/unit.log 2>&1
status=$?
grep -E '^\[ +(OK|FAILED) +\]|^\[ RUN|^\[==========\]' build/check/unit.log | grep -v '^\[ RUN' | grep -vE 'listed below|FAILED TEST'
unit_passed=$(sed -n 's/^\[  PASSED  \] \([0-9]*\) tests\?\..*/\1/p' build/check/unit.log | tail -1)
unit_failed=$(sed -n 's/^\[  FAILED  \] \([0-9]*\) tests\?, listed below.*/\1/p' build/check/unit.log | tail -1)
add_counts "the unit test binary" "$status" "$unit_passed" "$unit_failed" build/check/unit.log

awk '{ total += $2 } END { printf "check: unit tests simulated %d transients\n", total }' build/check/unit-transients.log 2>/dev/null ||
    echo "check: unit tests simulated no transient"
echo "check: unit tests took $((SECONDS - step_start)) s"
step_start=$SECONDS

# library
echo "check: characterizing the library"
make --no-print-directory library 2>&1 | tee build/check/library.log | grep '^characterize:'
record library "${PIPESTATUS[0]}"

# Yosys mapping and worst path on the written library
echo "check: mapping adder4_parity onto the written library"
make --no-print-directory paths 2>&1 | tee build/check/paths.log | grep '^paths:'
record paths "${PIPESTATUS[0]}"

# failure cases of the mapping driver, counted one by one
echo "check: failure cases of the mapping driver"
make --no-print-directory paths-test > build/check/paths-test.log 2>&1
status=$?
grep '^paths-test:' build/check/paths-test.log
paths_passed=$(sed -n 's/^paths-test: \([0-9]*\) passed, \([0-9]*\) failed$/\1/p' build/check/paths-test.log)
paths_failed=$(sed -n 's/^paths-test: \([0-9]*\) passed, \([0-9]*\) failed$/\2/p' build/check/paths-test.log)
add_counts "the mapping driver's cases" "$status" "$paths_passed" "$paths_failed" build/check/paths-test.log
echo "check: the mapping driver's cases took $((SECONDS - step_start)) s"
step_start=$SECONDS

# Id-Vg tables
echo "check: sweeping the Id-Vg tables"
make --no-print-directory idvg 2>&1 | tee build/check/idvg.log | grep '^idvg:'
record idvg "${PIPESTATUS[0]}"

# defect traces and MCF
echo "check: drawing the MCF traces"
make --no-print-directory mcf 2>&1 | tee build/check/mcf.log | grep -E '^mcf: [0-9]+ cases|^mcf: samples'
record mcf "${PIPESTATUS[0]}"

# fit of the MCF distributions
echo "check: fitting the MCF distributions"
make --no-print-directory fit 2>&1 | tee build/check/fit.log | grep -E '^fit:'
record fit "${PIPESTATUS[0]}"

# aged netlists and library from the fitted laws, judged at unseen points
echo "check: ageing derate"
make --no-print-directory derate 2>&1 | tee build/check/derate.log | grep -E '^derate:|^characterize:|^unseen:|^sigma: [0-9]+ entries'
record derate "${PIPESTATUS[0]}"

# the adder mapped and proved onto the aged library too, as a section of the mapping report
echo "check: mapping adder4_parity onto the aged library"
make --no-print-directory paths-aged 2>&1 | tee build/check/paths-aged.log | grep '^paths:'
record paths-aged "${PIPESTATUS[0]}"

# longest sensitized paths of the mapped adder on the fresh and the aged library, OpenSTA against ngspice of the
# whole netlist
echo "check: timing the adder's paths against ngspice"
make --no-print-directory timed-paths 2>&1 | tee build/check/timed-paths.log | grep -E '^paths:|^error_pct'
record timed-paths "${PIPESTATUS[0]}"

# sign-off, whole
echo "check: signoff run signoff/apex-drift.toml"
signoff run signoff/apex-drift.toml -v > build/check/signoff.log 2>&1
status=$?
cat build/check/signoff.log
verdict=$(tail -n 1 build/check/signoff.log)
case "$verdict" in
    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) record signoff 0 ;;
    *) echo "check: signoff ended '$verdict' (exit $status)"; record signoff 1 ;;
esac

# kit error by cell and arc class
echo "check: breaking the kit error down by cell and arc class"
make --no-print-directory kit-report 2>&1 | tee build/check/kit-report.log | grep '^kit-report:'
record kit-report "${PIPESTATUS[0]}"

# pending list
echo "check: signoff/pending, every figure not yet met"
if [ -f signoff/pending ]; then
    cat signoff/pending
fi
bash tests/check_pending.sh signoff/pending build/mcf/tt/fit_pending build/lib/tt_025C_1v80.left_out \
    build/lib/tt_025C_1v80_aged.left_out
record pending $?

echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
