# Written library with constant-tied views for ABC

# keep every line and each cell on its own
{ all[NR] = $0 }
/^}/ { closing = NR }
/^    cell \(/ {
    last_cell = NR
    match($0, /"[^"]*"/)
    cell = substr($0, RSTART + 1, RLENGTH - 2)
}
cell != "" {
    lines[cell, ++line_count[cell]] = $0
    if ($0 ~ /^    }$/)
        cell = ""
}

function quoted(text, value) {
    match(text, /"[^"]*"/)
    return substr(text, 1, RSTART) value substr(text, RSTART + RLENGTH - 1)
}

function depth_change(text,    opened, closed) {
    opened = gsub(/\{/, "{", text)
    closed = gsub(/\}/, "}", text)
    return opened - closed
}

# add one cell again as a view with a pin dropped and a new function
function emit(source, view, dropped, logic, sense, area_scale,    i, text, depth, skip_below, held, held_depth, keep) {
    if (!(source in line_count))
        return 0
    depth = 0
    skip_below = 0
    held = ""
    for (i = 1; i <= line_count[source]; i++) {
        text = lines[source, i]
        if (skip_below) {
            depth += depth_change(text)
            if (depth < skip_below)
                skip_below = 0
            continue
        }

        # drop leakage states and the tied pin
        if (depth == 1 && (text ~ /^ *leakage_power *\(/ || (dropped != "" && text ~ ("^ *pin *\\(\"" dropped "\"\\)")))) {
            depth += depth_change(text)
            skip_below = depth
            continue
        }

        # hold each timing and power group until its related pin is known
        if (held == "" && text ~ /^ *(timing|internal_power) *\( *\) *\{/) {
            held = text
            held_depth = depth
            depth += depth_change(text)
            continue
        }
        if (held != "") {
            held = held "\n" text
            depth += depth_change(text)
            if (depth == held_depth) {
                # A view keeps default groups alone, because a conditional group's when can name the tied pin
                keep = (dropped == "" || held !~ ("related_pin : \"" dropped "\"")) && held !~ /\n *when *:/
                if (sense == "negative" && held ~ /positive_unate/)
                    keep = 0
                if (sense == "positive")
                    gsub(/negative_unate/, "positive_unate", held)
                if (keep)
                    views = views held "\n"
                held = ""
            }
            continue
        }

        if (i == 1)
            text = quoted(text, view)
        else if (text ~ /^ *area *:/) {
            match(text, /[0-9.eE+-]+ *;/)
            text = substr(text, 1, RSTART - 1) (substr(text, RSTART, RLENGTH - 1) * area_scale) ";"
        } else if (text ~ /^ *function *:/)
            text = quoted(text, logic)
        depth += depth_change(text)
        views = views text "\n"
    }
    return 1
}

function complain(message) {
    print FILENAME ": " message > "/dev/stderr"
    exit 1
}

END {
    if (NR == 0)
        complain("the file is empty")
    if (!last_cell)
        complain("no cell group found")
    if (cell != "")
        complain("cell " cell " has no closing brace, so the file is cut short")
    if (closing < last_cell)
        complain("the library group has no closing brace, so the file is cut short")

    # add the views
    # The &nf mapper of ABC needs a buffer and a two-input NAND or NOR, and it never ties pins of a
    # wider cell together, so on the plain library it crashes (status 11) before it maps anything.
    # Only the first two-input view that the library allows is added. Offered the MUX2I NAND2 (then
    # A0 tied to S) next to the NOR3 NOR2, &nf built the adder from MUX2I cells, which OpenSTA timed
    # slower than the mapping onto NOR3, A21OI and the inverter.
    # MUX2I with A0 low is negative unate in S, so its positive S arc is dropped.
    # The buffer carries the arcs of one inverter, so ABC sees it faster than the real pair.
    two_input = emit("sky130_fd_sc_hd__nor3_1", "apex_nor2_from_nor3_1", "C", "(!A&!B)", "negative", 1)
    if (!two_input)
        two_input = emit("sky130_fd_sc_hd__a21oi_2", "apex_nor2_from_a21oi_2", "A2", "(!A1&!B1)", "negative", 1)
    if (!two_input)
        two_input = emit("sky130_fd_sc_hd__mux2i_1", "apex_nand2_from_mux2i_1", "A0", "(!A1) | (!S)", "negative", 1)
    buffer = emit("sky130_fd_sc_hd__inv_4", "apex_buf_from_inv_4", "", "(A)", "positive", 2)
    if (!buffer || !two_input)
        complain("needs sky130_fd_sc_hd__inv_4 and one of sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__a21oi_2 or sky130_fd_sc_hd__mux2i_1, because ABC maps only onto a library with an inverter, a buffer and a two-input NAND or NOR")

    # copy the library without its title and closing brace, then the views
    print "/* " FILENAME " with constant-tied views for ABC, expanded again by views_map.v */"
    for (i = 1; i < closing; i++)
        if (i > 1 || all[i] !~ /^\/\*.*\*\/$/)
            print all[i]
    printf "%s", views
    print "}"
}
