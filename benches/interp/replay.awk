# Pad sources of the stepped run from a record of period.awk: each pad is driven by its
# recorded period repeated, as a behavioural source of its Fourier series, which sets no
# breakpoints and so leaves the time steps to the circuit.
# Usage: awk [-v p=rx_clkp] [-v n=rx_clkn] -f replay.awk RECORD

function fail(message) {
    print "replay.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (p == "") p = "rx_clkp"
    if (n == "") n = "rx_clkn"
    rows = 0
}

NF == 0 { next }
$1 == "period" || $1 == "from" || $1 == "ck0" || $1 == "harmonics" {
    if (NF != 2 || $2 !~ number) fail("garbled line " NR ": " $0)
    if ($1 in value) fail("second " $1 " line in line " NR)
    value[$1] = $2 + 0
    next
}
$1 == "harmonic" {
    if (NF != 6) fail("garbled line " NR ": " $0)
    for (field = 3; field <= 6; field++) if ($field !~ number) fail("not a number in line " NR ": " $field)
    if ($2 != (rows + 0) "") fail("line " NR " is harmonic " $2 ", expected " rows + 0)
    pc[rows] = $3; ps[rows] = $4; nc[rows] = $5; ns[rows] = $6
    rows++
    next
}
{ fail("garbled line " NR ": " $0) }

END {
    if (failed) exit 2
    split("period from ck0 harmonics", required, " ")
    for (k = 1; k <= 4; k++) if (!(required[k] in value)) fail("no " required[k] " in the record")
    if (value["period"] <= 0) fail("the period must be positive")
    if (value["harmonics"] < 1 || rows != value["harmonics"] + 1) fail("the record holds " rows " harmonic rows, expected " value["harmonics"] + 1)
    pi = atan2(0, -1)
    source("Bpad_p", p, pc, ps)
    source("Bpad_n", n, nc, ns)
}

# One behavioural source: NAME on NODE, v = sum of COS*cos(k w (time - from)) + SIN*sin(...)
function source(name, node, cosine, sine,    k, w) {
    w = 2 * pi / value["period"]
    printf "%s %s 0 v = %.9e\n", name, node, cosine[0]
    for (k = 1; k < rows; k++)
        printf "+ %+.9e*cos(%.9e*(time-%.9e)) %+.9e*sin(%.9e*(time-%.9e))\n", cosine[k], k * w, value["from"], sine[k], k * w, value["from"]
}
