# Usage: awk -f slicer_edges.awk BRACKETS
# Prints the codes whose final bracket touches an end of its starting bracket, on one line.
# A line is 'bracket CODE LOW_MV HIGH_MV START_LOW_MV START_HIGH_MV', as trim_deck writes it.
function number(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(message) { print "tables/slicer: " message > "/dev/stderr"; bad = 1; exit 1 }
NF == 0 { next }
{
    if (NF != 6 || $1 != "bracket" || $2 !~ /^[0-9]+$/) fail(FILENAME ":" FNR ": not a bracket line: " $0)
    for (k = 3; k <= 6; k++) if (!number($k)) fail(FILENAME ":" FNR ": cannot read " $k)
    if ($2 in seen) fail(FILENAME ":" FNR ": code " $2 " twice")
    seen[$2] = 1; lines++
    if ($3 + 0 <= $5 + 0 || $4 + 0 >= $6 + 0) edges = edges (edges == "" ? "" : " ") $2
}
END {
    if (bad) exit 1
    if (!lines) fail("no bracket lines in " FILENAME)
    print edges
}
