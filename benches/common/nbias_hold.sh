# nbias hold for benches whose tails are enabled after the operating point, sourced by
# benches/tails/tails and the div2 release deck. Enabling every tail pulls nbias down by
# about a sixth of the replica's current at ss, and the replica loop takes several ns to
# restore it, so a bench that measures the settled clock path holds nbias at its operating
# point until the tails are on (doc/notes/tails.md).

# Deck lines: nbias_hold_lines RELEASE
# A switch from nbias to a source that the control block sets to the operating point's
# nbias. It is open in the operating point, closed from the run's start and opened at RELEASE.
nbias_hold_lines() {
    echo "* NBIAS HOLD, set to the operating point's nbias before the run"
    echo "Vnbiashold nbias_hold 0 0"
    echo "Vholdon hold_on 0 0"
    echo "Vholdcontrol hold_control hold_on pwl(0 0 $1 0 $(awk -v t="$1" 'BEGIN {printf "%.5e", t + 10e-12}') -1)"
    echo "Snbiashold nbias nbias_hold hold_control 0 nbias_switch"
    echo ".model nbias_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12"
    echo
}

# Control lines before the run: nbias_hold_control
# A deck that saves chosen vectors must save v(nbias) among them.
nbias_hold_control() {
    echo "op"
    echo "let held = v(nbias)"
    echo "alter @vnbiashold[dc] = held"
    echo "alter @vholdon[dc] = 1"
    echo "echo nbias_op_v = \$&held"
}
