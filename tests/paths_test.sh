#!/usr/bin/env bash
# Failure cases of the paths driver
set -u
cd "$(dirname "$0")/.."
source=${1:-build/lib/tt_025C_1v80.lib}
work=build/paths-test
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

record() {
    if [ "$2" -eq 0 ]; then
        passed=$((passed + 1))
        echo "paths-test: $1 passed"
    else
        failed=$((failed + 1))
        echo "paths-test: $1 FAILED"
    fi
}

# run a case and expect its exit status and a line of its output
expect() {
    local name=$1 outcome=$2 pattern=$3 status
    shift 3
    "$@" > "$work/$name.out" 2>&1
    status=$?
    if { [ "$outcome" = pass ] && [ "$status" -eq 0 ]; } || { [ "$outcome" = fail ] && [ "$status" -ne 0 ]; }; then
        if [ -z "$pattern" ] || grep -q -- "$pattern" "$work/$name.out"; then
            record "$name" 0
            return
        fi
    fi
    echo "paths-test: $name exited $status, expected to $outcome with '$pattern' in $work/$name.out"
    tail -n 5 "$work/$name.out" | sed 's/^/    /'
    record "$name" 1
}

# keep only the named cells of a Liberty file
trim() {
    awk -v keep="$2" '
        BEGIN { count = split(keep, names, " "); for (i = 1; i <= count; i++) wanted[names[i]] = 1 }
        /^    cell \(/ { match($0, /"[^"]*"/); inside = 1; printing = substr($0, RSTART + 1, RLENGTH - 2) in wanted }
        !inside || printing { print }
        inside && /^    }$/ { inside = 0 }
    ' "$1"
}

# run the netlist check on its own
check() {
    (source tests/paths.sh && check_netlist "$1" "$2")
}

if [ ! -f "$source" ]; then
    echo "paths-test: no Liberty file at $source to copy"
    exit 1
fi
echo "paths-test: cases from $source, written to $work"

# map the whole library
mkdir -p "$work/whole"
cp "$source" "$work/whole/tt.lib"
expect whole_library pass "paths: report" bash tests/paths.sh "$work/whole/tt.lib" "$work/whole/out"

# refuse a missing library
expect missing_library fail "paths: no Liberty file" bash tests/paths.sh "$work/absent/tt.lib" "$work/absent/out"

# refuse a library cut short inside a cell
mkdir -p "$work/truncated"
head -n "$(($(wc -l < "$source") * 6 / 10))" "$source" > "$work/truncated/tt.lib"
expect truncated_library fail "paths: Yosys exited" bash tests/paths.sh "$work/truncated/tt.lib" "$work/truncated/out"

# An inverter alone cannot build an adder, so the driver must stop before ABC.
mkdir -p "$work/inverter"
trim "$source" "sky130_fd_sc_hd__inv_4" > "$work/inverter/tt.lib"
expect inverter_only fail "ABC maps only onto a library with an inverter" \
    bash tests/paths.sh "$work/inverter/tt.lib" "$work/inverter/out"

# An inverter and a NOR3 are complete, so the adder must still map.
mkdir -p "$work/inverter_nor3"
trim "$source" "sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nor3_1" > "$work/inverter_nor3/tt.lib"
expect inverter_and_nor3 pass "paths: report" bash tests/paths.sh "$work/inverter_nor3/tt.lib" "$work/inverter_nor3/out"

# A library rewritten at the same path within a second must be read afresh, not from a cache.
mkdir -p "$work/rewritten"
cp "$source" "$work/rewritten/tt.lib"
bash tests/paths.sh "$work/rewritten/tt.lib" "$work/rewritten/first" > "$work/rewritten_first.out" 2>&1
cp "$work/inverter_nor3/tt.lib" "$work/rewritten/tt.lib"
expect rewritten_library pass "paths: 48 instances of 2 cell types" \
    bash tests/paths.sh "$work/rewritten/tt.lib" "$work/rewritten/second"

# refuse to run without sta
mkdir -p "$work/tools"
ln -s "$(command -v yosys)" "$work/tools/yosys"
ln -s "$(command -v yosys-abc)" "$work/tools/yosys-abc"
if PATH=/usr/bin:/bin command -v sta > /dev/null; then
    echo "paths-test: sta sits in /usr/bin or /bin, so missing_sta cannot hide it"
    record missing_sta 1
else
    expect missing_sta fail "paths: sta is not on PATH" \
        env PATH="$PWD/$work/tools:/usr/bin:/bin" bash tests/paths.sh "$work/whole/tt.lib" "$work/tools/out"
fi

# check hand-written netlists
cat > "$work/one_inverter.v" <<'EOF'
module one_inverter (input a, output y);
  sky130_fd_sc_hd__inv_4 u0 (.A(a), .Y(y));
endmodule
EOF
cat > "$work/no_cell.v" <<'EOF'
module no_cell (input a, output y);
  assign y = ~a;
endmodule
EOF
cat > "$work/foreign_cell.v" <<'EOF'
module foreign_cell (input a, input b, output y);
  wire n;
  sky130_fd_sc_hd__nand2_1 u0 (.A(a), .B(b), .Y(n));
  \$_NOT_ u1 (.A(n), .Y(y));
endmodule
EOF
expect netlist_with_library_cell pass "" check "$work/one_inverter.v" "$source"
expect netlist_without_cells fail "instantiates no cell" check "$work/no_cell.v" "$source"
expect netlist_with_foreign_cells fail "sky130_fd_sc_hd__nand2_1" check "$work/foreign_cell.v" "$source"

echo "paths-test: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
