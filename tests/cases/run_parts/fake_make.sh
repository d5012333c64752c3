#!/usr/bin/env bash
# Stands in for make in the run_parts.sh cases: the last argument names the part.
part=${*: -1}
case $part in
    lib) echo "lib made" ;;
    slow) sleep 2; echo "slow made" ;;
    broken_slow) sleep 1; echo "broken_slow ran"; exit 1 ;;
    broken) echo "broken ran"; exit 1 ;;
    *) echo "$part made" ;;
esac
