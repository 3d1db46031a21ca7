#!/usr/bin/env bash
# Yosys mapping and OpenSTA worst path on a written library

cells="sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1"

fail() {
    echo "paths: $*"
    exit 1
}

# list the cells a Liberty file defines
library_cells() {
    sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([^")[:space:]]*\)"\{0,1\}[[:space:]]*).*/\1/p' "$1"
}

# count the instances of a Verilog netlist by cell type, those with two pins on one net and those with a pin on
# a constant
# Statements are split at semicolons, so an instance may span lines as write_verilog prints it. Pins on one
# constant are not counted as tied, because no net of the design connects them.
netlist_instances() {
    awk '
        function statement(text,    words, type, pin, net, seen, tied, constant) {
            sub(/^[ \t]+/, "", text)
            while (match(text, /^(endmodule|endgenerate|generate|end|else|begin([ \t]*:[ \t]*[A-Za-z_][A-Za-z0-9_$]*)?)([ \t]|$)/))
                text = substr(text, RLENGTH + 1)
            sub(/^[ \t]+/, "", text)
            split(text, words, /[ \t(]+/)
            if (words[1] ~ /^(module|macromodule|input|output|inout|wire|reg|tri|supply0|supply1|assign|parameter|localparam|genvar|integer|always|initial|function|task)$/)
                return
            if (!match(text, /^(\\[^ \t]+|[A-Za-z_][A-Za-z0-9_$]*)[ \t]+(#[ \t]*\(.*\)[ \t]*)?(\\[^ \t]+|[A-Za-z_][A-Za-z0-9_$]*)[ \t]*\(/))
                return
            type = words[1]
            count[type]++
            tied = 0
            constant = 0
            split("", seen)
            while (match(text, /\.[A-Za-z_][A-Za-z0-9_$]*[ \t]*\([^()]*\)/)) {
                pin = substr(text, RSTART, RLENGTH)
                text = substr(text, RSTART + RLENGTH)
                net = pin
                sub(/^[^(]*\(/, "", net)
                sub(/\)$/, "", net)
                gsub(/[ \t]/, "", net)
                if (net == "")
                    continue
                if (net ~ /^[0-9]*\047[sS]?[bBhHdDoO][0-9a-fA-F_]+$/) {
                    constant = 1
                    continue
                }
                if (net in seen)
                    tied = 1
                seen[net] = 1
            }
            tied_count[type] += tied
            constant_count[type] += constant
        }
        { sub(/\/\/.*/, ""); buffer = buffer " " $0 }
        {
            while ((at = index(buffer, ";")) > 0) {
                statement(substr(buffer, 1, at - 1))
                buffer = substr(buffer, at + 1)
            }
        }
        END { for (type in count) print type, count[type], tied_count[type] + 0, constant_count[type] + 0 }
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
    unknown=$(awk 'NR == FNR { known[$1] = 1; next } !($1 in known) { print "paths:     " $1 " (" $2 ")" }' \
        <(library_cells "$liberty") <(echo "$used"))
    if [ -n "$unknown" ]; then
        echo "paths: $netlist uses cells that $liberty does not define:"
        echo "$unknown"
        return 1
    fi
}

# print the warning and error lines of a tool log
# Only lines that open with the message word count, because file and folder names in a log can
# hold the words themselves (Yosys prints "Warning:", OpenSTA "Warning 138:", ABC lines start "ABC: ").
tool_lines() {
    grep -i -E '^(ABC: )?(warning|warnings|error|errors)( [0-9]+)?:' "$1" | sed 's/^/paths:     /'
}

# fail on any warning or error in a tool log
scan_log() {
    local tool=$1 log=$2 hits
    hits=$(tool_lines "$log")
    if [ -n "$hits" ]; then
        echo "paths: $tool printed warnings or errors ($log):"
        echo "$hits"
        return 1
    fi
}

# run a tool under the time-out, its output in a log
# The kill after a further 5 s covers a tool that ignores the first signal.
run_step() {
    local tool=$1 log=$2 status
    shift 2
    timeout -k 5 "$limit" "$@" > "$log" 2>&1
    status=$?
    if [ "$status" -eq 124 ] || [ "$status" -eq 137 ]; then
        tool_lines "$log"
        fail "$tool did not finish within $limit s; see $log"
    fi
    return "$status"
}

# put a section into a report ahead of its first second-level heading, in place of an older one of the same heading
merge_section() {
    local report=$1 heading=$2 body=$3 merged
    [ -f "$report" ] || fail "no report at $report to add '$heading' to; map onto the fresh library first"
    merged=$(mktemp) || fail "cannot make a scratch file"
    awk -v heading="$heading" -v body="$body" '
        $0 == heading { skipping = 1; next }
        skipping && /^## / { skipping = 0 }
        skipping { next }
        /^## / && !placed {
            while ((getline line < body) > 0) print line
            print ""
            placed = 1
        }
        { print }
        END {
            if (!placed) {
                print ""
                while ((getline line < body) > 0) print line
            }
        }' "$report" > "$merged" || { rm -f "$merged"; fail "cannot add '$heading' to $report"; }
    mv "$merged" "$report"
}

# print a path from the repository root when it lies inside it
shown() {
    case $1 in
        "$root"/*) echo "${1#"$root"/}" ;;
        *) echo "$1" ;;
    esac
}

# refuse an output folder whose removal would take the library, the repository or the cases with it
check_output() {
    local out=${1%/} liberty=$2 cases=$3 target
    target=$(realpath -m -- "$liberty")
    case $liberty/ in
        "$out"/*) fail "output folder $1 holds the library $liberty; choose another folder" ;;
    esac
    case $target/ in
        "$out"/*) fail "output folder $1 holds the library file $target; choose another folder" ;;
    esac
    case $root/ in
        "$out"/*) fail "output folder $1 is the repository root or holds it; choose another folder" ;;
    esac
    case $cases/ in
        "$out"/*) fail "output folder $1 holds the case files $cases; choose another folder" ;;
    esac
}

main() {
    set -u
    local root liberty out into cases limit start tool file status scratch proof_start proof_time
    start=$(date +%s.%N)

    # resolve the arguments before leaving the caller's folder
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P) || fail "cannot find the repository root"
    liberty=${1:-$root/build/lib/tt_025C_1v80.lib}
    out=${2:-$root/build/paths}
    into=${3:-}
    cases=${PATHS_CASES:-$root/tests/cases/paths}
    liberty=$(realpath -m -- "$(dirname -- "$liberty")")/$(basename -- "$liberty")
    out=$(realpath -m -- "$out")
    cases=$(realpath -m -- "$cases")
    check_output "$out" "$liberty" "$cases"
    cd "$root" || fail "cannot enter $root"

    # read the time-out
    limit=${PATHS_TIMEOUT:-300}
    [[ $limit =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v limit="$limit" 'BEGIN { exit !(limit > 0) }' ||
        fail "PATHS_TIMEOUT must be a positive number of seconds, not '$limit'"

    # check tools and inputs
    for tool in yosys yosys-abc sta; do
        command -v "$tool" > /dev/null || fail "$tool is not on PATH"
    done
    [ -f "$liberty" ] || fail "no Liberty file at $liberty"
    for file in adder4_parity.v map.tcl prove.tcl sta.tcl views.awk views_map.v; do
        [ -f "$cases/$file" ] || fail "design file $cases/$file is missing"
    done
    rm -rf "$out"
    mkdir -p "$out" || fail "cannot make $out"

    # add the constant-tied views ABC maps onto
    echo "paths: adding constant-tied views to $(shown "$liberty") for ABC"
    if ! awk -f "$cases/views.awk" "$liberty" > "$out/mapping.lib" 2> "$out/views.log"; then
        sed 's/^/paths:     /' "$out/views.log"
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
        run_step Yosys "$out/yosys.log" yosys -c "$cases/map.tcl"
    status=$?
    if [ "$status" -ne 0 ]; then
        tool_lines "$out/yosys.log" | sort -u
        if grep -q 'ABC failed with status' "$out/yosys.log"; then
            fail "ABC crashed or failed; see $out/yosys.log"
        fi
        fail "Yosys exited $status; see $out/yosys.log"
    fi
    scan_log Yosys "$out/yosys.log" || exit 1
    check_netlist "$out/adder4_parity.v" "$liberty" || exit 1
    netlist_instances "$out/adder4_parity.v" > "$out/instances.txt"
    echo "paths: $(awk '{ total += $2 } END { print total }' "$out/instances.txt") instances of $(wc -l < "$out/instances.txt") cell types"

    # prove the netlist equal to the RTL
    echo "paths: proving the netlist equivalent to adder4_parity.v"
    proof_start=$(date +%s.%N)
    TMPDIR=$scratch PATHS_LIBERTY=$liberty PATHS_NETLIST=$out/adder4_parity.v \
        run_step Yosys "$out/prove.log" yosys -c "$cases/prove.tcl"
    status=$?
    proof_time=$(awk -v start="$proof_start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')
    if grep -q 'model found: FAIL' "$out/prove.log"; then
        tool_lines "$out/prove.log"
        fail "the mapped netlist is not equivalent to adder4_parity.v; see the counterexample in $out/prove.log"
    fi
    scan_log Yosys "$out/prove.log" || exit 1
    [ "$status" -eq 0 ] || fail "the Yosys proof exited $status; see $out/prove.log"
    grep -q 'SAT proof finished - no model found: SUCCESS!' "$out/prove.log" ||
        fail "the Yosys proof gave no result; see $out/prove.log"
    echo "paths: proof passed in $proof_time s"

    # time the netlist with OpenSTA
    echo "paths: timing the netlist with OpenSTA"
    PATHS_LIBERTY=$liberty PATHS_NETLIST=$out/adder4_parity.v \
        run_step OpenSTA "$out/sta.log" sta -no_init -exit "$cases/sta.tcl"
    status=$?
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
        echo "Generated by \`tests/paths.sh\`. The 4-bit adder with sum parity in \`$(shown "$cases")/adder4_parity.v\` was mapped by Yosys and ABC onto the cells of \`$(shown "$liberty")\` and timed by OpenSTA against a 5 ns virtual clock. ABC was offered two views of those cells as well (a two-input NOR or NAND from the first of NOR3 with C low, A21OI with A2 high and MUX2I with A0 low, and a buffer from two inv_4), and Yosys expanded every view back into its cells before the netlist was written, so the netlist holds cells of the library alone. A cell has a constant pin when a pin connects to 0 or 1, and tied pins when two of its pins connect to one net."
        echo
        echo "| Cell | Instances | With a constant pin | With tied pins |"
        echo "|------|----------:|--------------------:|---------------:|"
        awk -v cells="$cells" '
            NR == FNR { count[$1] = $2; tied[$1] = $3; constant[$1] = $4; next }
            { present[$1] = 1 }
            END {
                listed = split(cells, names, " ")
                for (i = 1; i <= listed; i++) {
                    name = names[i]
                    fixed[name] = 1
                    if (name in present)
                        print "| " name " | " count[name] + 0 " | " constant[name] + 0 " | " tied[name] + 0 " |"
                    else
                        print "| " name " | not in the library | | |"
                }
                for (name in count)
                    if (!(name in fixed))
                        print "| " name " | " count[name] " | " constant[name] + 0 " | " tied[name] + 0 " |"
                for (name in count) {
                    total += count[name]
                    total_constant += constant[name]
                    total_tied += tied[name]
                }
                print "| Total | " total + 0 " | " total_constant + 0 " | " total_tied + 0 " |"
            }' "$out/instances.txt" <(library_cells "$liberty")
        echo
        echo "Yosys proved the netlist equivalent to the RTL with a SAT miter over every input in $proof_time s."
        echo
        echo "| Worst path | |"
        echo "|------------|---|"
        echo "| Startpoint | $startpoint |"
        echo "| Endpoint | $endpoint |"
        echo "| Arrival (ns) | $arrival |"
        echo "| Slack (ns) | $slack |"
    } > "$out/report.md"
    echo "paths: report $out/report.md"

    # add the mapping to another library's report as a section of its own
    if [ -n "$into" ]; then
        { echo "## Mapping onto $(basename "$liberty")"; echo; tail -n +3 "$out/report.md"; } > "$out/section.md"
        merge_section "$into" "## Mapping onto $(basename "$liberty")" "$out/section.md"
        echo "paths: section added to $(shown "$into")"
    fi
    awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "paths: done in %.1f s\n", end - start }'
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    main "$@"
fi
