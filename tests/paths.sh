#!/usr/bin/env bash
# Yosys mapping and OpenSTA worst path on a written library

cases=tests/cases/paths

fail() {
    echo "paths: $*"
    exit 1
}

# list the cells a Liberty file defines
library_cells() {
    sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([^")[:space:]]*\)"\{0,1\}[[:space:]]*).*/\1/p' "$1"
}

# count the instances of a Verilog netlist by cell type
netlist_instances() {
    awk '
        { sub(/\/\/.*/, "") }
        $1 ~ /^(module|macromodule|endmodule|input|output|inout|wire|reg|tri|supply0|supply1|assign|parameter|localparam|genvar|integer|always|initial|function|task|begin|end)$/ { next }
        match($0, /^[ \t]*(\\[^ \t]+|[A-Za-z_][A-Za-z0-9_$]*)[ \t]+(#[ \t]*\(.*\)[ \t]*)?(\\[^ \t]+|[A-Za-z_][A-Za-z0-9_$]*)[ \t]*\(/) {
            count[$1]++
        }
        END { for (type in count) print type, count[type] }
    ' "$1" | sort
}

# check that a mapped netlist uses cells of the library and no other
check_netlist() {
    local netlist=$1 liberty=$2 used unknown
    if [ ! -f "$netlist" ]; then
        echo "paths: no mapped netlist at $netlist"
        return 1
    fi
    used=$(netlist_instances "$netlist")
    if [ -z "$used" ]; then
        echo "paths: $netlist instantiates no cell of $liberty"
        return 1
    fi
    unknown=$(awk 'NR == FNR { known[$1] = 1; next } !($1 in known) { print "    " $1 " (" $2 ")" }' \
        <(library_cells "$liberty") <(echo "$used"))
    if [ -n "$unknown" ]; then
        echo "paths: $netlist uses cells that $liberty does not define:"
        echo "$unknown"
        return 1
    fi
}

# print every line of a tool log that holds a warning or an error
scan_log() {
    local tool=$1 log=$2 hits
    hits=$(grep -n -i -E 'warning|error' "$log")
    if [ -n "$hits" ]; then
        echo "paths: $tool printed warnings or errors ($log):"
        echo "$hits" | sed 's/^/    /'
        return 1
    fi
}

main() {
    set -u
    cd "$(dirname "${BASH_SOURCE[0]}")/.."
    local liberty=${1:-build/lib/tt_025C_1v80.lib}
    local out=${2:-build/paths}
    local start tool file status scratch
    start=$(date +%s.%N)

    # check tools and inputs
    for tool in yosys yosys-abc sta; do
        command -v "$tool" > /dev/null || fail "$tool is not on PATH"
    done
    [ -f "$liberty" ] || fail "no Liberty file at $liberty"
    for file in adder4_parity.v map.tcl sta.tcl views.awk views_map.v; do
        [ -f "$cases/$file" ] || fail "design file $cases/$file is missing"
    done
    rm -rf "$out"
    mkdir -p "$out"

    # add the tied-pin views ABC maps onto
    echo "paths: adding tied-pin views to $liberty for ABC"
    if ! awk -f "$cases/views.awk" "$liberty" > "$out/mapping.lib" 2> "$out/views.log"; then
        cat "$out/views.log"
        fail "no ABC views of $liberty"
    fi

    # map with Yosys and ABC
    # Give Yosys a fresh, short TMPDIR. Its SCL cache of a Liberty file is keyed on the path and a
    # one-second mtime, so a library rewritten at the same path can be served stale. With TERM unset
    # or dumb, the ABC co-process hangs once the script path Yosys sends it runs past 80 columns.
    echo "paths: mapping adder4_parity with Yosys and ABC"
    scratch=$(mktemp -d /tmp/paths.XXXXXX) || fail "cannot make a scratch folder in /tmp"
    trap "rm -rf '$scratch'" EXIT
    TMPDIR=$scratch PATHS_LIBERTY=$liberty PATHS_MAPPING=$out/mapping.lib PATHS_NETLIST=$out/adder4_parity.v \
        timeout 300 yosys -c "$cases/map.tcl" > "$out/yosys.log" 2>&1
    status=$?
    [ "$status" -ne 124 ] || fail "Yosys did not finish within 300 s; see $out/yosys.log"
    if [ "$status" -ne 0 ]; then
        grep -E '^ERROR' "$out/yosys.log" | sort -u | sed 's/^/    /'
        if grep -q 'ABC failed with status' "$out/yosys.log"; then
            fail "ABC crashed or failed; see $out/yosys.log"
        fi
        fail "Yosys exited $status; see $out/yosys.log"
    fi
    scan_log Yosys "$out/yosys.log" || exit 1
    check_netlist "$out/adder4_parity.v" "$liberty" || exit 1
    netlist_instances "$out/adder4_parity.v" > "$out/instances.txt"
    echo "paths: $(awk '{ total += $2 } END { print total }' "$out/instances.txt") instances of $(wc -l < "$out/instances.txt") cell types"

    # time the netlist with OpenSTA
    echo "paths: timing the netlist with OpenSTA"
    PATHS_LIBERTY=$liberty PATHS_NETLIST=$out/adder4_parity.v \
        timeout 300 sta -no_init -exit "$cases/sta.tcl" > "$out/sta.log" 2>&1
    status=$?
    [ "$status" -ne 124 ] || fail "OpenSTA did not finish within 300 s; see $out/sta.log"
    scan_log OpenSTA "$out/sta.log" || exit 1
    [ "$status" -eq 0 ] || fail "OpenSTA exited $status; see $out/sta.log"
    grep -q 'No paths found' "$out/sta.log" && fail "OpenSTA found no path; see $out/sta.log"

    # read the worst path
    local startpoint endpoint arrival slack number='^-?[0-9]+(\.[0-9]+)?$'
    startpoint=$(sed -n 's/^Startpoint: \([^ ]*\).*/\1/p' "$out/sta.log" | head -n 1)
    endpoint=$(sed -n 's/^Endpoint: \([^ ]*\).*/\1/p' "$out/sta.log" | head -n 1)
    arrival=$(awk '$2 == "data" && $3 == "arrival" && $4 == "time" { print $1; exit }' "$out/sta.log")
    slack=$(awk '$2 == "slack" { print $1; exit }' "$out/sta.log")
    [ -n "$endpoint" ] || fail "no endpoint in $out/sta.log"
    [[ $arrival =~ $number ]] || fail "no data arrival time in $out/sta.log"
    [[ $slack =~ $number ]] || fail "no slack in $out/sta.log"
    echo "paths: worst path $startpoint to $endpoint, arrival $arrival ns, slack $slack ns"

    # write the report
    {
        echo "# Yosys mapping of adder4_parity"
        echo
        echo "Generated by \`tests/paths.sh\`. The 4-bit adder with sum parity in \`$cases/adder4_parity.v\` was mapped by Yosys and ABC onto the cells of \`$liberty\` and timed by OpenSTA against a 5 ns virtual clock. ABC was offered two views of those cells as well (a two-input NOR or NAND from the first of NOR3, A21OI and MUX2I with two pins tied, and a buffer from two inv_4), and Yosys expanded every view back into its cells before the netlist was written, so the netlist holds cells of the library alone."
        echo
        echo "| Cell | Instances |"
        echo "|------|----------:|"
        awk 'NR == FNR { count[$1] = $2; next } { print "| " $1 " | " count[$1] + 0 " |"; total += count[$1] }
             END { print "| Total | " total + 0 " |" }' "$out/instances.txt" <(library_cells "$liberty")
        echo
        echo "| Worst path | |"
        echo "|------------|---|"
        echo "| Startpoint | $startpoint |"
        echo "| Endpoint | $endpoint |"
        echo "| Arrival (ns) | $arrival |"
        echo "| Slack (ns) | $slack |"
    } > "$out/report.md"
    echo "paths: report $out/report.md"
    awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "paths: done in %.1f s\n", end - start }'
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    main "$@"
fi
