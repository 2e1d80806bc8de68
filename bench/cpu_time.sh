#!/bin/sh
# Prints the CPU time of the ngspice run that calls it, as a bench figure
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "cpu_s = %.2f\n", ($12 + $13) / ticks }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "cpu_time.sh: no ngspice process above $$" >&2
exit 1
