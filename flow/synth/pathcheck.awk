# ============================================================================
# pathcheck.awk : one STA path summed from Liberty tables
# ============================================================================
# awk -f pathcheck.awk -v transition=NS -v port_load=PF [-v tol_rel=R -v tol_abs=NS] \
#     NETLIST LIBERTY REPORT
#
# REPORT is an OpenSTA report_checks path with -fields {slew cap input_pins}.
# Each stage of that path is looked up again in LIBERTY: the load of a net
# is the set_load of an output port plus the rise or fall capacitance of
# every cell input on it in NETLIST (the upper end of its range, where the
# Liberty gives one), the first slew is the input transition,
# and each later slew is the transition table of the stage before. The
# delay of an arc is the largest of the timing groups whose sense allows
# its edges, interpolated bilinearly and extrapolated past the grid. The
# sum must match the report's data arrival time within tol_rel of it or
# tol_abs, the larger; otherwise, or if any input is missing or garbled,
# the exit status is 1.
#
# Output, tab-separated, times in ns and loads in pF:
#   path START EDGE END EDGE
#   stage INST CELL FROM EDGE TO EDGE SLEW_IN LOAD DELAY STA_DELAY
#   total SUM STA_ARRIVAL DIFFERENCE TOLERANCE

function fail(message) {
    printf "pathcheck: %s\n", message > "/dev/stderr"
    failed = 1
    exit 1
}

function trim(s) {
    gsub(/^[ \t]+|[ \t]+$/, "", s)
    return s
}

function unquote(s) {
    gsub(/"/, "", s)
    return trim(s)
}

function number(s) {
    return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# list of numbers, comma-separated
function numbers(s, what,    n, parts, i, out) {
    s = unquote(s)
    gsub(/[ \t]+/, "", s)
    n = split(s, parts, ",")
    if (n < 1) fail(what ": empty list")
    out = ""
    for (i = 1; i <= n; i++) {
        if (!number(parts[i])) fail(what ": '" parts[i] "' is not a number")
        out = out (i > 1 ? "," : "") parts[i]
    }
    return out
}

BEGIN {
    if (ARGC != 4) fail("usage: awk -f pathcheck.awk -v transition=NS -v port_load=PF NETLIST LIBERTY REPORT")
    if (!number(transition) || !number(port_load)) fail("transition and port_load must be numbers")
    if (tol_rel == "") tol_rel = 0.02
    if (tol_abs == "") tol_abs = 0.002
    netlist_file = ARGV[1]
    lib_file = ARGV[2]
    report_file = ARGV[3]
    for (i = 1; i <= 3; i++)
        if ((getline line < ARGV[i]) <= 0) fail("cannot read " ARGV[i] ", or it is empty")
        else close(ARGV[i])
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

FILENAME == netlist_file {
    line = $0
    sub(/\/\/.*$/, "", line)
    if (line ~ /^[ \t]*`/) next
    verilog = verilog " " line
    next
}

function parse_netlist(    text, n, st, i, s, ports, np, k, dir, item, name, type, inst, rest, pin, net) {
    text = verilog
    while ((i = index(text, "/*")) > 0) {
        k = index(substr(text, i + 2), "*/")
        if (!k) fail(netlist_file ": unterminated comment")
        text = substr(text, 1, i - 1) " " substr(text, i + k + 3)
    }
    gsub(/[ \t\r\n]+/, " ", text)
    n = split(text, st, ";")
    modules = 0
    for (i = 1; i <= n; i++) {
        s = trim(st[i])
        sub(/^endmodule */, "", s)
        if (s == "") continue
        if (s ~ /^module /) {
            modules++
            # ANSI ports carry their direction
            sub(/^module [^(]*\(/, "", s)
            sub(/\) *$/, "", s)
            np = split(s, ports, ",")
            dir = ""
            for (k = 1; k <= np; k++) {
                item = trim(ports[k])
                if (item ~ /^(input|output|inout) /) {
                    dir = item
                    sub(/ .*$/, "", dir)
                    sub(/^[a-z]+ +(wire +)?/, "", item)
                }
                if (item ~ /\[/) fail(netlist_file ": bus port " item " not handled")
                if (dir != "") port_dir[item] = dir
            }
            continue
        }
        if (s ~ /^(input|output|inout) /) {
            dir = s
            sub(/ .*$/, "", dir)
            sub(/^[a-z]+ +(wire +)?/, "", s)
            if (s ~ /\[/) fail(netlist_file ": bus port " s " not handled")
            np = split(s, ports, ",")
            for (k = 1; k <= np; k++) port_dir[trim(ports[k])] = dir
            continue
        }
        if (s ~ /^wire /) continue
        if (s ~ /^assign /) fail(netlist_file ": assign statement not handled: " s)
        if (!match(s, /^[A-Za-z_][A-Za-z0-9_]* +[A-Za-z_][A-Za-z0-9_]* *\(/))
            fail(netlist_file ": statement not understood: " s)
        type = s
        sub(/ .*$/, "", type)
        inst = substr(s, length(type) + 2)
        sub(/ *\(.*$/, "", inst)
        rest = substr(s, RLENGTH + 1)
        k = 0
        while (match(rest, /\.[A-Za-z_][A-Za-z0-9_]* *\( *[^() ]+ *\)/)) {
            item = substr(rest, RSTART + 1, RLENGTH - 1)
            rest = substr(rest, RSTART + RLENGTH)
            pin = item
            sub(/ *\(.*$/, "", pin)
            net = item
            sub(/^[^(]*\( */, "", net)
            sub(/ *\)$/, "", net)
            inst_pin_net[inst, pin] = net
            conn_count++
            conn_inst[conn_count] = inst
            conn_pin[conn_count] = pin
            conn_net[conn_count] = net
            k++
        }
        if (k == 0) fail(netlist_file ": instance " inst " has no named connections")
        inst_type[inst] = type
    }
    if (modules != 1) fail(netlist_file ": expected one module, found " modules)
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

FILENAME == lib_file {
    line = $0
    if (in_comment) {
        if (!(i = index(line, "*/"))) next
        line = substr(line, i + 2)
        in_comment = 0
    }
    while ((i = index(line, "/*")) > 0) {
        k = index(substr(line, i + 2), "*/")
        if (k) line = substr(line, 1, i - 1) substr(line, i + k + 3)
        else {
            line = substr(line, 1, i - 1)
            in_comment = 1
        }
    }
    if (line ~ /\\[ \t\r]*$/) {
        sub(/\\[ \t\r]*$/, "", line)
        pending = pending line
        next
    }
    lib_statement(trim(pending line))
    pending = ""
    next
}

function lib_statement(s,    name, arg, key, value) {
    sub(/\r$/, "", s)
    if (s == "") return
    if (s ~ /^[}]/) {
        if (depth < 1) fail(lib_file ":" FNR ": unbalanced }")
        close_group()
        depth--
        return
    }
    if (s ~ /[{]$/) {
        name = s
        sub(/[ \t]*\(.*$/, "", name)
        arg = s
        sub(/^[^(]*\(/, "", arg)
        sub(/\)[ \t]*[{]$/, "", arg)
        depth++
        group[depth] = name
        group_arg[depth] = unquote(arg)
        open_group()
        return
    }
    if (s ~ /^[A-Za-z_0-9]+[ \t]*:/) {
        key = s
        sub(/[ \t]*:.*$/, "", key)
        value = s
        sub(/^[^:]*:[ \t]*/, "", value)
        sub(/[ \t]*;$/, "", value)
        attribute(key, unquote(value))
        return
    }
    if (s ~ /^[A-Za-z_0-9]+[ \t]*\(.*\)[ \t]*;?$/) {
        key = s
        sub(/[ \t]*\(.*$/, "", key)
        value = s
        sub(/^[^(]*\(/, "", value)
        sub(/\)[ \t]*;?$/, "", value)
        attribute(key, value)
        return
    }
    fail(lib_file ":" FNR ": statement not understood: " s)
}

function table_group(name) {
    return name == "cell_rise" || name == "cell_fall" || name == "rise_transition" || name == "fall_transition"
}

function open_group() {
    if (depth == 1) {
        if (group[1] != "library") fail(lib_file ": first group is " group[1] ", not library")
        libraries++
    }
    if (depth == 3 && group[2] == "cell" && group[3] == "pin")
        pin_seen[group_arg[2], group_arg[3]] = 1
    if (depth == 4 && group[2] == "cell" && group[3] == "pin" && group[4] == "timing") {
        cell = group_arg[2]
        pin = group_arg[3]
        arcs[cell, pin]++
        arc = cell SUBSEP pin SUBSEP arcs[cell, pin]
    }
    if (depth == 5 && group[4] == "timing" && table_group(group[5])) {
        table = arc SUBSEP group[5]
        table_template[table] = group_arg[5]
    }
}

function close_group(    t) {
    if (depth == 5 && group[4] == "timing" && table_group(group[5])) {
        t = table_template[table]
        if (!(table in table_i1)) table_i1[table] = template_i1[t]
        if (!(table in table_i2)) table_i2[table] = template_i2[t]
        if (table_i1[table] == "" || table_i2[table] == "")
            fail(lib_file ":" FNR ": " group[5] " of " group_arg[2] "/" group_arg[3] " is not a two-axis table")
        if (t != "" && t != "scalar" && !(t in template_v1))
            fail(lib_file ":" FNR ": template " t " not defined")
        if (t in template_v1 && (template_v1[t] != "input_net_transition" || template_v2[t] != "total_output_net_capacitance"))
            fail(lib_file ": template " t " is not input_net_transition by total_output_net_capacitance")
        if (!(table in table_values))
            fail(lib_file ":" FNR ": " group[5] " of " group_arg[2] "/" group_arg[3] " has no values")
        check_table(table)
    }
}

function check_table(t,    n1, n2, n, a, b, v) {
    n1 = split(table_i1[t], a, ",")
    n2 = split(table_i2[t], b, ",")
    n = split(table_values[t], v, ",")
    if (n1 < 2 || n2 < 2) fail(lib_file ": table with fewer than two points on an axis")
    if (n != n1 * n2) fail(lib_file ": table of " n " values on a " n1 " x " n2 " grid")
}

# upper end of a capacitance range
function upper(list,    n, v) {
    n = split(list, v, ",")
    if (n != 2) fail(lib_file ":" FNR ": capacitance range of " n " values")
    return v[2] + 0 > v[1] + 0 ? v[2] : v[1]
}

function attribute(key, value,    where) {
    where = lib_file ":" FNR
    if (depth == 1 && key == "time_unit") time_unit = value
    if (depth == 1 && key == "capacitive_load_unit") { gsub(/[ \t"]/, "", value); cap_unit = tolower(value) }
    if (depth == 2 && group[2] == "lu_table_template") {
        if (key == "variable_1") template_v1[group_arg[2]] = value
        if (key == "variable_2") template_v2[group_arg[2]] = value
        if (key == "index_1") template_i1[group_arg[2]] = numbers(value, where)
        if (key == "index_2") template_i2[group_arg[2]] = numbers(value, where)
    }
    if (depth == 3 && group[2] == "cell" && group[3] == "pin") {
        if (key == "direction") pin_direction[group_arg[2], group_arg[3]] = value
        if (key == "capacitance") pin_cap[group_arg[2], group_arg[3]] = numbers(value, where)
        if (key == "rise_capacitance") pin_cap_rise[group_arg[2], group_arg[3]] = numbers(value, where)
        if (key == "fall_capacitance") pin_cap_fall[group_arg[2], group_arg[3]] = numbers(value, where)
        if (key == "rise_capacitance_range") pin_range_rise[group_arg[2], group_arg[3]] = upper(numbers(value, where))
        if (key == "fall_capacitance_range") pin_range_fall[group_arg[2], group_arg[3]] = upper(numbers(value, where))
    }
    if (depth == 4 && group[4] == "timing") {
        if (key == "related_pin") arc_related[arc] = " " value " "
        if (key == "timing_sense") arc_sense[arc] = value
        if (key == "timing_type") arc_type[arc] = value
    }
    if (depth == 5 && group[4] == "timing" && table_group(group[5])) {
        if (key == "index_1") table_i1[table] = numbers(value, where)
        if (key == "index_2") table_i2[table] = numbers(value, where)
        if (key == "values") table_values[table] = numbers(value, where)
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

FILENAME == report_file && /^Startpoint: / { startpoint = $2 }
FILENAME == report_file && /^Endpoint: / { endpoint = $2 }
FILENAME == report_file && /data arrival time$/ {
    if (!number($1)) fail(report_file ":" FNR ": arrival '" $1 "' is not a number")
    arrival = $1
    arrivals++
}
FILENAME == report_file && / [v^] [^ ]+ \([^ ]+\)$/ {
    if (!number($(NF - 3)) || !number($(NF - 4))) fail(report_file ":" FNR ": point without delay and time")
    points++
    point_edge[points] = $(NF - 2) == "^" ? "rise" : "fall"
    point_pin[points] = $(NF - 1)
    point_kind[points] = $NF
    gsub(/[()]/, "", point_kind[points])
    point_delay[points] = $(NF - 4)
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

# lower grid index for x, held inside the grid so that ends extrapolate
function grid_index(axis, n, x,    i) {
    i = 1
    while (i < n - 1 && x > axis[i + 1] + 0) i++
    return i
}

function lookup(t, x1, x2,    a, b, v, n1, n2, i, j, p, q) {
    n1 = split(table_i1[t], a, ",")
    n2 = split(table_i2[t], b, ",")
    split(table_values[t], v, ",")
    i = grid_index(a, n1, x1)
    j = grid_index(b, n2, x2)
    p = (x1 - a[i]) / (a[i + 1] - a[i])
    q = (x2 - b[j]) / (b[j + 1] - b[j])
    return (1 - p) * (1 - q) * v[(i - 1) * n2 + j] + (1 - p) * q * v[(i - 1) * n2 + j + 1] \
        + p * (1 - q) * v[i * n2 + j] + p * q * v[i * n2 + j + 1]
}

function sense_allows(sense, from_edge, to_edge) {
    if (sense == "non_unate") return 1
    if (sense == "positive_unate") return from_edge == to_edge
    if (sense == "negative_unate") return from_edge != to_edge
    return 0
}

# stage delay into arc_delay, its output slew into arc_slew
function stage(cell, from, from_edge, to, to_edge, slew, cap,    k, a, d, sl, found) {
    found = 0
    for (k = 1; k <= arcs[cell, to]; k++) {
        a = cell SUBSEP to SUBSEP k
        if (index(arc_related[a], " " from " ") == 0) continue
        if (arc_type[a] != "" && arc_type[a] != "combinational") continue
        if (!sense_allows(arc_sense[a], from_edge, to_edge)) continue
        if (!((a SUBSEP "cell_" to_edge) in table_values) || !((a SUBSEP to_edge "_transition") in table_values))
            fail(lib_file ": " cell " " from " to " to " lacks cell_" to_edge " or " to_edge "_transition")
        d = lookup(a SUBSEP "cell_" to_edge, slew, cap)
        sl = lookup(a SUBSEP to_edge "_transition", slew, cap)
        if (!found || d > arc_delay) arc_delay = d
        if (!found || sl > arc_slew) arc_slew = sl
        found = 1
    }
    if (!found) fail(lib_file ": no " from " " from_edge " to " to " " to_edge " arc in " cell)
}

# input capacitance on a net for an edge, and set_load on an output port;
# a max-delay path takes the upper end of a pin's capacitance range
function net_load(net, edge,    c, cap, cell, p) {
    cap = 0
    for (c = 1; c <= conn_count; c++) {
        if (conn_net[c] != net) continue
        cell = inst_type[conn_inst[c]]
        p = cell SUBSEP conn_pin[c]
        if (!(p in pin_seen)) fail(lib_file ": cell " cell " has no pin " conn_pin[c])
        if (pin_direction[p] != "input") continue
        if (edge == "rise" && p in pin_range_rise) cap += pin_range_rise[p]
        else if (edge == "fall" && p in pin_range_fall) cap += pin_range_fall[p]
        else if (edge == "rise" && p in pin_cap_rise) cap += pin_cap_rise[p]
        else if (edge == "fall" && p in pin_cap_fall) cap += pin_cap_fall[p]
        else if (p in pin_cap) cap += pin_cap[p]
        else fail(lib_file ": " cell "/" conn_pin[c] " has no capacitance")
    }
    if (port_dir[net] == "output") cap += port_load
    return cap
}

END {
    if (failed) exit 1
    parse_netlist()

    # inputs present
    if (libraries != 1) fail(lib_file ": expected one library group, found " libraries + 0)
    if (depth != 0) fail(lib_file ": " depth " groups left open")
    if (time_unit != "1ns") fail(lib_file ": time_unit is '" time_unit "', not 1ns")
    if (cap_unit != "1,pf") fail(lib_file ": capacitive_load_unit is '" cap_unit "', not (1,pf)")
    if (startpoint == "" || endpoint == "") fail(report_file ": no Startpoint or Endpoint line")
    if (arrivals != 1) fail(report_file ": expected one data arrival time line, found " arrivals + 0)
    if (points < 4) fail(report_file ": path of " points + 0 " points")

    # path shape: input port, pin pairs, output port
    if (point_kind[1] != "in" || point_pin[1] != startpoint) fail(report_file ": path does not start at input port " startpoint)
    if (point_kind[points] != "out" || point_pin[points] != endpoint) fail(report_file ": path does not end at output port " endpoint)
    if (points % 2 != 0) fail(report_file ": cell pins do not pair into stages")

    printf "path\t%s\t%s\t%s\t%s\n", startpoint, point_edge[1], endpoint, point_edge[points]
    slew = transition
    net = point_pin[1]
    total = 0
    stages = 0
    for (k = 2; k < points; k += 2) {
        split(point_pin[k], from_parts, "/")
        split(point_pin[k + 1], to_parts, "/")
        inst = from_parts[1]
        if (to_parts[1] != inst || point_kind[k] != point_kind[k + 1])
            fail(report_file ": " point_pin[k] " and " point_pin[k + 1] " are not one stage")
        if (!(inst in inst_type)) fail(netlist_file ": no instance " inst)
        cell = inst_type[inst]
        if (cell != point_kind[k]) fail(report_file ": " inst " is " point_kind[k] " in the report, " cell " in the netlist")
        if (inst_pin_net[inst, from_parts[2]] != net)
            fail(report_file ": " point_pin[k] " is not on net " net)
        if (!((cell, to_parts[2]) in arcs)) fail(lib_file ": cell " cell " has no timing to " to_parts[2])
        net = inst_pin_net[inst, to_parts[2]]
        cap = net_load(net, point_edge[k + 1])
        stage(cell, from_parts[2], point_edge[k], to_parts[2], point_edge[k + 1], slew, cap)
        printf "stage\t%s\t%s\t%s\t%s\t%s\t%s\t%.4f\t%.4f\t%.4f\t%.4f\n", inst, cell, \
            from_parts[2], point_edge[k], to_parts[2], point_edge[k + 1], slew, cap, arc_delay, point_delay[k + 1]
        total += arc_delay
        slew = arc_slew
        stages++
    }
    if (net != endpoint) fail(report_file ": last stage drives " net ", not " endpoint)
    if (port_dir[endpoint] != "output") fail(netlist_file ": " endpoint " is not an output port")

    difference = total - arrival
    tolerance = tol_rel * arrival
    if (tolerance < tol_abs) tolerance = tol_abs
    printf "total\t%.4f\t%.4f\t%.4f\t%.4f\n", total, arrival, difference, tolerance
    if (difference > tolerance || -difference > tolerance)
        fail(sprintf("table sum %.4f ns and STA arrival %.4f ns differ by more than %.4f ns", total, arrival, tolerance))
}
