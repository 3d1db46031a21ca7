#!/usr/bin/env bash
# Cases of the paths driver
set -u
source=${1:-}
[ -z "$source" ] || source=$(realpath -m -- "$source")
cd "$(dirname "$0")/.."
root=$(pwd -P)
source=${source:-$root/lib/tt_025C_1v80.lib}
work=$root/build/paths-test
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

# run a case and expect its exit status and lines of its output
# Patterns are extended regular expressions, listed before a "--" that opens the command.
expect() {
    local name=$1 outcome=$2 status pattern missing=""
    local patterns=()
    shift 2
    while [ "$1" != "--" ]; do
        patterns+=("$1")
        shift
    done
    shift
    "$@" > "$work/$name.out" 2>&1
    status=$?
    for pattern in "${patterns[@]}"; do
        grep -q -E -- "$pattern" "$work/$name.out" || missing="$missing '$pattern'"
    done
    if [ -z "$missing" ] && { { [ "$outcome" = pass ] && [ "$status" -eq 0 ]; } ||
        { [ "$outcome" = fail ] && [ "$status" -ne 0 ]; }; }; then
        record "$name" 0
        return
    fi
    echo "paths-test: $name exited $status, expected to $outcome${missing:+, and$missing not found} in $work/$name.out"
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

# write a trimmed copy of the library into a case folder
library() {
    mkdir -p "$work/$1"
    if [ -n "${2:-}" ]; then
        trim "$source" "$2" > "$work/$1/tt.lib"
    else
        cp "$source" "$work/$1/tt.lib"
    fi
}

# copy the case files, changed by a sed script, and fail if nothing changed
cases_copy() {
    local name=$1 file=$2 script=$3
    rm -rf "$work/$name/cases"
    mkdir -p "$work/$name"
    cp -r tests/cases/paths "$work/$name/cases"
    [ -n "$file" ] || return 0
    sed -i "$script" "$work/$name/cases/$file"
    if cmp -s "tests/cases/paths/$file" "$work/$name/cases/$file"; then
        echo "paths-test: '$script' left $file of $name unchanged"
        return 1
    fi
}

# run the netlist check or the instance count on its own
check() {
    (source tests/paths.sh && check_netlist "$1" "$2")
}
count() {
    (source tests/paths.sh && netlist_instances "$1")
}

# run the driver, then check which cells the netlist uses, that the view's cell has a constant pin, and that the
# proof passed
mapped_with() {
    local out=$1 cells=$2 constant=$3
    shift 3
    bash tests/paths.sh "$@" "$out" || return 1
    awk -v cells="$cells" -v constant="$constant" '
        BEGIN { count = split(cells, names, " "); for (i = 1; i <= count; i++) allowed[names[i]] = 1 }
        !($1 in allowed) { print "paths-test: unexpected cell " $1; bad = 1 }
        $1 == constant { constant_seen = $4 }
        END {
            if (constant != "" && constant_seen + 0 == 0) {
                print "paths-test: no " constant " with a constant pin"
                bad = 1
            }
            exit bad
        }' "$out/instances.txt" || return 1
    grep -q 'SAT proof finished - no model found: SUCCESS!' "$out/prove.log" ||
        { echo "paths-test: no passing proof in $out/prove.log"; return 1; }
}

# map again and check that Yosys read no cached library
mapped_afresh() {
    mapped_with "$@" || return 1
    if grep -n "using cached" "$1/yosys.log"; then
        echo "paths-test: Yosys read a cached library"
        return 1
    fi
}

# link every tool the driver needs into one folder, leaving one out
tool_folder() {
    local folder=$1 left_out=$2 tool
    rm -rf "$folder"
    mkdir -p "$folder"
    for tool in bash env awk sed grep sort wc head cat rm mkdir mktemp dirname basename realpath date timeout \
        yosys yosys-abc sta; do
        [ "$tool" != "$left_out" ] || continue
        command -v "$tool" > /dev/null || { echo "paths-test: $tool is not on PATH"; return 1; }
        ln -s "$(command -v "$tool")" "$folder/$tool"
    done
}

# write a stub tool into its own folder
stub() {
    mkdir -p "$work/stubs/$1"
    cat > "$work/stubs/$1/$2"
    chmod +x "$work/stubs/$1/$2"
}

# expand one view inside a top of its own and prove its output on each input vector
# outputs gives Y for (first, second) = 00, 01, 10 and 11.
view_truth() {
    local name=$1 map=$2 view=$3 cell=$4 first=$5 second=$6 outputs=$7 folder=$work/view_truth/$1 vector
    mkdir -p "$folder"
    cat > "$folder/top.v" <<EOF
module top (input P, input Q, output Y);
  $view expanded (.$first(P), .$second(Q), .Y(Y));
endmodule
EOF
    {
        echo "read_liberty $source"
        echo "read_verilog $folder/top.v"
        echo "techmap -map $map"
        echo "hierarchy -top top"
        echo "select -assert-none t:apex_*"
        echo "select -assert-count 1 t:$cell"
        echo "flatten"
        for vector in 0 1 2 3; do
            echo "sat -set P $((vector >> 1)) -set Q $((vector & 1)) -prove Y ${outputs:vector:1} -verify"
        done
    } > "$folder/truth.ys"
    echo "paths-test: $view expanded, Y over PQ = 00 01 10 11 must be ${outputs:0:1} ${outputs:1:1} ${outputs:2:1} ${outputs:3:1}"
    yosys -s "$folder/truth.ys" > "$folder/yosys.log" 2>&1
    local status=$? proved
    proved=$(grep -c 'SAT proof finished - no model found: SUCCESS!' "$folder/yosys.log")
    grep -E '^ERROR:|proof did fail' "$folder/yosys.log" | sed 's/^/paths-test:     /'
    echo "paths-test: $proved of 4 vectors proved"
    [ "$status" -eq 0 ] && [ "$proved" -eq 4 ]
}

if [ ! -f "$source" ]; then
    echo "paths-test: no Liberty file at $source to copy"
    exit 1
fi
echo "paths-test: cases from $source, written to $work"
inv=sky130_fd_sc_hd__inv_4
nor3=sky130_fd_sc_hd__nor3_1
a21oi=sky130_fd_sc_hd__a21oi_2
mux2i=sky130_fd_sc_hd__mux2i_1
xor2=sky130_fd_sc_hd__xor2_1

# map the whole library
library whole
expect whole_library pass "^paths: proof passed" "^paths: report" -- \
    bash tests/paths.sh "$work/whole/tt.lib" "$work/whole/out"

# refuse a missing library
expect missing_library fail "^paths: no Liberty file" -- bash tests/paths.sh "$work/absent/tt.lib" "$work/absent/out"

# refuse a library cut short inside a cell
mkdir -p "$work/truncated"
head -n "$(($(wc -l < "$source") * 6 / 10))" "$source" > "$work/truncated/tt.lib"
expect truncated_library fail "has no closing brace" "^paths: no ABC views" -- \
    bash tests/paths.sh "$work/truncated/tt.lib" "$work/truncated/out"

# refuse a library that Yosys cannot read
# A pin group without a body leaves the braces balanced, so only the Liberty reader sees the fault.
mkdir -p "$work/malformed"
awk -v cell="$xor2" '{ print } index($0, "cell (\"" cell "\")") { print "        pin (\"Z\")" }' "$source" > "$work/malformed/tt.lib"
expect malformed_library fail "^paths:     ERROR: " "^paths: Yosys exited" -- \
    bash tests/paths.sh "$work/malformed/tt.lib" "$work/malformed/out"

# refuse views of a library without cells or without its closing brace
mkdir -p "$work/views"
awk '/^    cell \(/ { exit } { print } END { print "}" }' "$source" > "$work/views/no_cells.lib"
sed '$d' "$source" > "$work/views/unclosed.lib"
expect views_without_cells fail "no cell group found" -- \
    awk -f tests/cases/paths/views.awk "$work/views/no_cells.lib"
expect views_without_closing_brace fail "library group has no closing brace" -- \
    awk -f tests/cases/paths/views.awk "$work/views/unclosed.lib"

# An inverter alone cannot build an adder, so the driver must stop before ABC.
library inverter "$inv"
expect inverter_only fail "ABC maps only onto a library with an inverter" -- \
    bash tests/paths.sh "$work/inverter/tt.lib" "$work/inverter/out"

# map onto an inverter and each two-input view in turn
library inverter_nor3 "$inv $nor3"
expect inverter_and_nor3 pass "^paths: proof passed" -- \
    mapped_with "$work/inverter_nor3/out" "$inv $nor3" "$nor3" "$work/inverter_nor3/tt.lib"
library inverter_a21oi "$inv $a21oi"
expect inverter_and_a21oi pass "^paths: proof passed" -- \
    mapped_with "$work/inverter_a21oi/out" "$inv $a21oi" "$a21oi" "$work/inverter_a21oi/tt.lib"
library inverter_mux2i "$inv $mux2i"
expect inverter_and_mux2i pass "^paths: proof passed" -- \
    mapped_with "$work/inverter_mux2i/out" "$inv $mux2i" "$mux2i" "$work/inverter_mux2i/tt.lib"

# list a cell left out of the library in the report
library without_xor2 "$inv $nor3 $a21oi $mux2i"
expect without_xor2 pass "^\| $xor2 \| not in the library \|" "^\| $mux2i \| [0-9]+ \| [0-9]+ \|" -- \
    bash -c 'bash tests/paths.sh "$1" "$2" && grep -c "^| sky130_fd_sc_hd__" "$2/report.md" | grep -x 5 && cat "$2/report.md"' \
    _ "$work/without_xor2/tt.lib" "$work/without_xor2/out"

# each constant-tied view, expanded, is its two-input function on every input vector
expect view_nor2_from_nor3_1 pass "4 of 4 vectors proved" -- \
    view_truth nor3_1 tests/cases/paths/views_map.v apex_nor2_from_nor3_1 "$nor3" A B 1000
expect view_nor2_from_a21oi_2 pass "4 of 4 vectors proved" -- \
    view_truth a21oi_2 tests/cases/paths/views_map.v apex_nor2_from_a21oi_2 "$a21oi" A1 B1 1000
expect view_nand2_from_mux2i_1 pass "4 of 4 vectors proved" -- \
    view_truth mux2i_1 tests/cases/paths/views_map.v apex_nand2_from_mux2i_1 "$mux2i" A1 S 1110

# a view tied to the wrong constant fails its vectors
cases_copy wrong_constant views_map.v "s/\\.C(1'b0)/.C(1'b1)/" &&
    expect view_with_wrong_constant fail "proof did fail" "[0-3] of 4 vectors proved" -- \
        view_truth wrong_constant "$work/wrong_constant/cases/views_map.v" apex_nor2_from_nor3_1 "$nor3" A B 1000 ||
    record view_with_wrong_constant 1

# fail the proof on a view tied to the wrong constant
cases_copy mis_tied views_map.v "s/\\.C(1'b0)/.C(1'b1)/" &&
    expect mis_tied_view fail "^paths:     ERROR: Called with -verify and proof did fail" \
        "^paths: the mapped netlist is not equivalent" -- \
        env PATHS_CASES="$work/mis_tied/cases" bash tests/paths.sh "$work/inverter_nor3/tt.lib" "$work/mis_tied/out" ||
    record mis_tied_view 1

# a planted edit that matches nothing fails its case
if cases_copy unchanged_edit views_map.v 's/\.C(B)/.C(A)/' > "$work/unchanged_edit.out" 2>&1; then
    echo "paths-test: an edit that left views_map.v unchanged was accepted"
    record unchanged_edit 1
else
    record unchanged_edit 0
fi

# fail the proof on a view whose function is wrong
cases_copy nand_view views.awk 's/"apex_nor2_from_nor3_1", "C", "(!A&!B)"/"apex_nor2_from_nor3_1", "C", "(!A) | (!B)"/' &&
    expect nand_as_nor_view fail "^paths: the mapped netlist is not equivalent" -- \
        env PATHS_CASES="$work/nand_view/cases" bash tests/paths.sh "$work/inverter_nor3/tt.lib" "$work/nand_view/out" ||
    record nand_as_nor_view 1

# refuse a missing design file
cases_copy no_design "" "" && rm "$work/no_design/cases/adder4_parity.v"
expect missing_design_file fail "^paths: design file .*/adder4_parity\.v is missing" -- \
    env PATHS_CASES="$work/no_design/cases" bash tests/paths.sh "$work/whole/tt.lib" "$work/no_design/out"

# A library rewritten at the same path, mapped into the same folder, must be read afresh.
library rewritten
if bash tests/paths.sh "$work/rewritten/tt.lib" "$work/rewritten/out" > "$work/rewritten_first.out" 2>&1; then
    cp "$work/inverter_nor3/tt.lib" "$work/rewritten/tt.lib"
    expect rewritten_library pass "^paths: proof passed" -- \
        mapped_afresh "$work/rewritten/out" "$inv $nor3" "$nor3" "$work/rewritten/tt.lib"
else
    echo "paths-test: the first pass of rewritten_library failed; see $work/rewritten_first.out"
    record rewritten_library 1
fi

# keep the word error in a folder name out of the log scan
library error_warning_folder
expect error_in_folder_name pass "^paths: report" -- \
    bash tests/paths.sh "$work/error_warning_folder/tt.lib" "$work/error_warning_folder/out"

# resolve relative arguments against the caller's folder
library relative
expect relative_arguments pass "^paths: report $work/relative/out/report\.md" -- \
    bash -c 'cd "$1" && bash "$2/tests/paths.sh" tt.lib out' _ "$work/relative" "$root"

# refuse an output folder that holds the library, and leave the library in place
library guard
expect output_holds_library fail "^paths: output folder .* holds the library" -- \
    bash -c 'bash tests/paths.sh "$1/tt.lib" "$1"; status=$?; test -f "$1/tt.lib" || echo "paths-test: tt.lib was removed"; exit $status' \
    _ "$work/guard"
expect output_is_library_file fail "^paths: output folder .* holds the library" -- \
    bash tests/paths.sh "$work/guard/tt.lib" "$work/guard/tt.lib"

# refuse an output folder that holds the case files, and leave them in place
cases_copy guard_cases "" ""
expect output_holds_cases fail "^paths: output folder .* holds the case files" -- \
    bash -c 'PATHS_CASES="$1/cases" bash tests/paths.sh "$2" "$1"; status=$?; test -f "$1/cases/map.tcl" || echo "paths-test: cases removed"; exit $status' \
    _ "$work/guard_cases" "$work/whole/tt.lib"

# refuse the repository root or a folder above it
# A copy of the driver under the work folder stands in for the repository, so a broken check
# removes the copy and nothing else.
mkdir -p "$work/outer/repository/tests"
cp tests/paths.sh "$work/outer/repository/tests/paths.sh"
expect output_is_repository_root fail "^paths: output folder .* is the repository root or holds it" -- \
    bash -c 'bash "$1/tests/paths.sh" "$2" "$1"; status=$?; test -f "$1/tests/paths.sh" || echo "paths-test: copy removed"; exit $status' \
    _ "$work/outer/repository" "$work/whole/tt.lib"
expect output_holds_repository fail "^paths: output folder .* is the repository root or holds it" -- \
    bash -c 'bash "$1/tests/paths.sh" "$2" "$1/.."; status=$?; test -f "$1/tests/paths.sh" || echo "paths-test: copy removed"; exit $status' \
    _ "$work/outer/repository" "$work/whole/tt.lib"

# refuse a time-out that is not a positive number
expect bad_timeout fail "^paths: PATHS_TIMEOUT must be a positive number" -- \
    env PATHS_TIMEOUT=0 bash tests/paths.sh "$work/whole/tt.lib" "$work/bad_timeout/out"

# refuse to run without each tool
for tool in yosys yosys-abc sta; do
    if tool_folder "$work/tools/no_$tool" "$tool"; then
        expect "missing_${tool//-/_}" fail "^paths: $tool is not on PATH" -- \
            env PATH="$work/tools/no_$tool" bash tests/paths.sh "$work/whole/tt.lib" "$work/tools/no_${tool}_run"
    else
        record "missing_${tool//-/_}" 1
    fi
done

# run the whole driver with an empty environment
mkdir -p "$work/clean/home"
if tool_folder "$work/tools/all" ""; then
    expect clean_environment pass "^paths: proof passed" "^paths: report" -- \
        env -i PATH="$work/tools/all" HOME="$work/clean/home" "$work/tools/all/bash" tests/paths.sh \
        "$work/whole/tt.lib" "$work/clean/out"
else
    record clean_environment 1
fi

# fail on stub tools that misbehave
real_sta=$(command -v sta)
real_yosys=$(command -v yosys)
stub sta_warning sta <<EOF
#!/usr/bin/env bash
"$real_sta" "\$@"
status=\$?
echo "Warning: x"
exit \$status
EOF
stub sta_sleeping sta <<'EOF'
#!/usr/bin/env bash
exec sleep 30
EOF
stub sta_without_slack sta <<EOF
#!/usr/bin/env bash
"$real_sta" "\$@" | grep -v -w slack
exit "\${PIPESTATUS[0]}"
EOF
stub sta_no_paths sta <<'EOF'
#!/usr/bin/env bash
echo "No paths found."
EOF
stub yosys_warning yosys <<EOF
#!/usr/bin/env bash
"$real_yosys" "\$@"
status=\$?
echo "Warning: x"
exit \$status
EOF
expect sta_warning fail "^paths: OpenSTA printed warnings or errors" "^paths:     Warning: x$" -- \
    env PATH="$work/stubs/sta_warning:$PATH" bash tests/paths.sh "$work/whole/tt.lib" "$work/stubs/sta_warning_run"
expect sta_timeout fail "^paths: OpenSTA did not finish within 2 s" -- \
    env PATH="$work/stubs/sta_sleeping:$PATH" PATHS_TIMEOUT=2 bash tests/paths.sh "$work/whole/tt.lib" "$work/stubs/sta_sleeping_run"
expect sta_without_slack fail "^paths: no slack in" -- \
    env PATH="$work/stubs/sta_without_slack:$PATH" bash tests/paths.sh "$work/whole/tt.lib" "$work/stubs/sta_without_slack_run"
expect sta_no_paths fail "^paths: OpenSTA found no path" -- \
    env PATH="$work/stubs/sta_no_paths:$PATH" bash tests/paths.sh "$work/whole/tt.lib" "$work/stubs/sta_no_paths_run"
expect yosys_warning fail "^paths: Yosys printed warnings or errors" "^paths:     Warning: x$" -- \
    env PATH="$work/stubs/yosys_warning:$PATH" bash tests/paths.sh "$work/whole/tt.lib" "$work/stubs/yosys_warning_run"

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
cat > "$work/tied.v" <<'EOF'
module tied (input a, input b, output y, output z);
  wire n, m;
  sky130_fd_sc_hd__nor3_1 u0 (
    .A(a),
    .B(b),
    .C(b),
    .Y(n)
  );
  sky130_fd_sc_hd__nor3_1 u1 (.A(a), .B(b), .C(n), .Y(m));
  sky130_fd_sc_hd__inv_4 u2 (.A(m), .Y(y)); sky130_fd_sc_hd__inv_4 u3 (.A(n), .Y(z));
endmodule
EOF
cat > "$work/constants.v" <<'EOF'
module constants (input a, input b, output y, output z, output w);
  wire n;
  sky130_fd_sc_hd__nor3_1 u0 (.A(a), .B(b), .C(1'h0), .Y(n));
  sky130_fd_sc_hd__a21oi_2 u1 (.A1(n), .A2(1'h1), .B1(1'b0), .Y(y));
  sky130_fd_sc_hd__nor3_1 u2 (.A(a), .B(1'h0), .C(1'h0), .Y(z));
  sky130_fd_sc_hd__nor3_1 u3 (.A(a), .B(b), .C(b), .Y(w));
  sky130_fd_sc_hd__inv_4 u4 (.A(n), .Y());
endmodule
EOF
expect netlist_with_library_cell pass -- check "$work/one_inverter.v" "$source"
expect netlist_without_cells fail "instantiates no cell" -- check "$work/no_cell.v" "$source"
expect netlist_with_foreign_cells fail "sky130_fd_sc_hd__nand2_1" -- check "$work/foreign_cell.v" "$source"
expect tied_pins_counted pass "^$inv 2 0 0$" "^$nor3 2 1 0$" -- count "$work/tied.v"
expect constant_pins_counted pass "^$nor3 3 1 2$" "^$a21oi 1 0 1$" "^$inv 1 0 0$" -- count "$work/constants.v"

echo "paths-test: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
