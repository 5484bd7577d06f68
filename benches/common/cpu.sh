# print_cpu NAME: prints cpu_s_NAME, the user and system seconds of this shell and
# of every child it has waited for. Source it; times must run in the bench's own
# shell, because in a command substitution it counts only the substitution.
print_cpu() {
    local file
    file=$(mktemp) || { echo "print_cpu: cannot make a temporary file" >&2; return 1; }
    times > "$file"
    awk -v name="$1" '
        {
            for (field = 1; field <= 2; field++) {
                if (split($field, part, "m") != 2 || part[2] !~ /^[0-9.]+s$/) { bad = 1; next }
                sub("s", "", part[2])
                total += part[1] * 60 + part[2]
            }
            lines++
        }
        END {
            if (bad || lines != 2) { print "print_cpu: unparsed times output" > "/dev/stderr"; exit 1 }
            printf "cpu_s_%s = %.1f\n", name, total
        }' "$file"
    local status=$?
    rm -f "$file"
    return $status
}
