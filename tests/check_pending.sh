#!/usr/bin/env bash
# Accuracy gates in the pending list
set -u
file=${1:-signoff/pending}
if [ ! -f "$file" ]; then
    echo "pending: $file is missing"
    exit 1
fi

# refuse rows that would hold an accuracy gate open; those must fail CI when missed
gates=$(awk '!/^[[:space:]]*(#|$)/ { print $1 }' "$file" | grep -E '^[^:]+:(reference|spec:(fresh_unseen|paths))' || true)
if [ -n "$gates" ]; then
    echo "pending: accuracy gates may not stand in $file:"
    echo "$gates"
    exit 1
fi
echo "pending: no accuracy gate stands in $file"

# every miss of the fit stands by name, and no other
misses=${2:-}
if [ -n "$misses" ]; then
    if [ ! -f "$misses" ]; then
        echo "pending: $misses is missing; apex-drift fit writes it"
        exit 1
    fi
    listed=$(awk '$1 ~ /^mcf:n:/ { print $1 }' "$file" | sort)
    found=$(awk '$1 ~ /^mcf:n:/ { print $1 }' "$misses" | sort)
    if [ "$listed" != "$found" ]; then
        echo "pending: the mcf:n rows of $file differ from the misses in $misses:"
        diff <(echo "$listed") <(echo "$found") | grep '^[<>]'
        exit 1
    fi
    echo "pending: all $(echo "$found" | grep -c .) misses of the fit stand in $file"
fi
