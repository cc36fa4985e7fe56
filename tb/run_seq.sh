#!/bin/sh
#------------------------------------------------------------------------------
# run_seq.sh  sequencer testbench under Icarus, three parameter sets
#------------------------------------------------------------------------------

# SEQ_BENCH names another testbench file, for the tests of this script.

set -u

root=$(pwd)
bench=${SEQ_BENCH:-tb/wake_seq_tb.sv}
work=${SIGNOFF_DIR:-build/seq}

case $bench in /*) ;; *) bench=$root/$bench ;; esac

die() {
    echo "run_seq: $*" >&2
    exit 1
}

# ---- Tools and folder ----

for tool in iverilog vvp; do
    command -v $tool > /dev/null 2>&1 || die "$tool not found"
done
[ -f "$bench" ] || die "testbench $bench not found"

mkdir -p "$work" || die "cannot make $work"
cd "$work" || die "cannot enter $work"

# ---- Runs ----

# The product's counts come first. The small sets keep N_MODE and N_EEG apart and on
# either side of each other, so that a count taken for the other is seen.
total_failures=0
total_checks=0

for counts in "4 5 70 70" "2 3 6 4" "3 2 4 7"; do
    set -- $counts
    name=init$1_settle$2_mode$3_eeg$4

    if ! iverilog -g2012 -o $name.vvp -s wake_seq_tb \
            -P wake_seq_tb.N_INIT=$1 -P wake_seq_tb.N_SETTLE=$2 \
            -P wake_seq_tb.N_MODE=$3 -P wake_seq_tb.N_EEG=$4 \
            "$root/rtl/wake_seq.sv" "$bench" > $name.compile.log 2>&1; then
        cat $name.compile.log >&2
        die "compile of $name failed"
    fi

    vvp -n $name.vvp > $name.log 2>&1
    status=$?
    grep '^FAIL' $name.log | head -n 20 >&2

    if grep -q 'time-out' $name.log; then
        die "$name timed out in simulated time, see $work/$name.log"
    fi
    [ $status -eq 0 ] || die "vvp exited with $status for $name, see $work/$name.log"

    for figure in failures checks; do
        lines=$(grep -c "^$figure *=" $name.log)
        [ "$lines" -eq 1 ] || die "$name printed $lines '$figure' lines, not one"
        value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" $name.log)
        [ -n "$value" ] || die "$name: unparsed line '$(grep "^$figure *=" $name.log)'"
        if [ $figure = failures ]; then
            total_failures=$((total_failures + value))
        else
            total_checks=$((total_checks + value))
        fi
    done
    echo "run_seq: $name, $(sed -n 's/^failures = //p' $name.log) failures in $(sed -n 's/^checks = //p' $name.log) checks" >&2
done

echo "failures = $total_failures"
echo "checks = $total_checks"
