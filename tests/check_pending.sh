#!/usr/bin/env bash
# Accuracy gates, the fit's misses and the cells left out, in the pending list
set -u
file=${1:-signoff/pending}
if [ ! -f "$file" ]; then
    echo "pending: $file is missing"
    exit 1
fi

# refuse rows that would hold an accuracy gate open; those must fail CI when missed
gates=$(awk '!/^[[:space:]]*(#|$)/ { print $1 }' "$file" | grep -E '^[^:]+:(reference|spec:(fresh_unseen|aged_unseen|aged_sigma|timed_path|paths))' || true)
if [ -n "$gates" ]; then
    echo "pending: accuracy gates may not stand in $file:"
    echo "$gates"
    exit 1
fi
echo "pending: no accuracy gate stands in $file"

# rows of one kind must be exactly those that a build step wrote, text and all; a line of the written file
# that is not such a row means that the file is garbled
same_rows() {
    local pattern=$1 written=$2 what=$3 writer=$4
    if [ ! -f "$written" ]; then
        echo "pending: $written is missing; $writer writes it"
        return 1
    fi
    local stray
    stray=$(awk -v p="$pattern" 'NF > 0 && $1 !~ p' "$written")
    if [ -n "$stray" ]; then
        echo "pending: $written holds lines that are not $what rows:"
        echo "$stray" | head -5
        return 1
    fi
    local listed found
    listed=$(awk -v p="$pattern" '$1 ~ p { $1 = $1; print }' "$file" | sort)
    found=$(awk -v p="$pattern" '$1 ~ p { $1 = $1; print }' "$written" | sort)
    if [ "$listed" != "$found" ]; then
        echo "pending: the $what rows of $file differ from those in $written:"
        diff <(echo "$listed") <(echo "$found") | grep '^[<>]'
        return 1
    fi
    echo "pending: all $(echo "$found" | grep -c .) $what rows of $written stand in $file, with the same figures"
}

# every miss of the fit stands by name, and no other
if [ -n "${2:-}" ]; then
    same_rows '^mcf:n:' "$2" "mcf:n" "apex-drift fit" || exit 1
fi

# every cell and conditional group left out of a library stands by name, and no other; each later argument is one
# library's list
if [ -n "${3:-}" ]; then
    shift 2
    combined=$(mktemp)
    trap 'rm -f "$combined"' EXIT
    for written in "$@"; do
        if [ ! -f "$written" ]; then
            echo "pending: $written is missing; apex-drift characterize or derate writes it"
            exit 1
        fi
        cat "$written" >> "$combined"
    done
    same_rows '^([^:]+:liberty:[^/]+/[^/]+/present|arc:[^/]+/[^/]+/[^/]+/[^/]+/[^/]+)$' "$combined" \
        "cell present and conditional group" "apex-drift characterize" || exit 1
fi
exit 0
