#!/bin/sh
# Stands in for vvp in the logic_runs tests: prints the build file, and fails
# when the file's name ends in .fail
[ "$1" = "-n" ] || exit 2
cat "$2" || exit 2
case "$2" in *.fail) exit 1 ;; esac
exit 0
