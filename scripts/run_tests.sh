#!/usr/bin/env bash
# Runs every sign-off configuration whole and prints the open items.
set -u
status=0
if [ $# -eq 0 ]; then
    echo "error: no sign-off configuration was given" >&2
    exit 1
fi
for config in "$@"; do
    echo "== signoff run $config"
    signoff run "$config" | tee "build/$(basename "$config" .toml).signoff.log"
    code=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "error: $config ended with: $verdict" >&2; status=1 ;;
    esac
    [ "$code" -eq 0 ] || status=1
done

echo "== open items (signoff/pending)"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "error: signoff/pending is missing" >&2
    status=1
fi
exit $status
