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
