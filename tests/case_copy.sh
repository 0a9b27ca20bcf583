#!/usr/bin/env bash
# A copy of the project with one test case of tests/cases/ applied (never the product itself):
# the tracked files of the project root into DIR (made afresh), then the case's patch.
# Used by tests/cal_offset.sh and tests/model_offset.sh; fails if the patch does not apply.
# Usage: tests/case_copy.sh CASE.patch DIR   (from the project root)
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: $0 CASE.patch DIR" >&2; exit 2; }
case_patch=$1
dir=$2
[ -f "$case_patch" ] || { echo "case_copy: no test case $case_patch" >&2; exit 2; }
rm -rf "$dir"
mkdir -p "$dir/build"
git ls-files -z | xargs -0 cp --parents -t "$dir"
patch -s -p1 -d "$dir" < "$case_patch"
