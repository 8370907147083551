#!/bin/bash
# record.sh FILE CMD...: runs CMD from the project's root and appends to
# FILE the command line, the commit, the start and end time (UTC), all that
# CMD printed and its exit status; exits with CMD's status. The make
# targets of the runs outside CI (crossings, pins, r1, r2) record each of
# their commands with it, so that a failure is recorded as well as a figure.
set -u
file=$1
shift
dirty=""
git diff --quiet HEAD -- cells bench measure signoff runs model rtl 2>/dev/null || dirty=" (with uncommitted changes)"
{
  echo "\$ $*"
  echo "# commit $(git rev-parse --short HEAD 2>/dev/null || echo unknown)$dirty, started $(date -u +%FT%TZ)"
} >> "$file"
"$@" 2>&1 | tee -a "$file"
rc=${PIPESTATUS[0]}
echo "# ended $(date -u +%FT%TZ), exit $rc" >> "$file"
echo >> "$file"
exit "$rc"
