#!/bin/sh
# Prints the CPU time of the ngspice process that runs this script from a deck's control section.
pid=$PPID
name=
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/$pid/comm)
  [ "$name" = ngspice ] && break
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$name" != ngspice ]; then
  echo "cpu_time.sh: no ngspice process above $$" >&2
  exit 1
fi
# A leading newline, as ngspice may leave its progress line open.
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_seconds = %.1f\n", ($14 + $15) / tick}' /proc/$pid/stat
