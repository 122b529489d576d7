#!/bin/sh
# CPU time of the calling ngspice run

# Find the ngspice process above this shell
pid=$PPID
while [ "$pid" -gt 1 ]; do
    [ "$(cat /proc/$pid/comm)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_time.sh: no ngspice above this shell" >&2; exit 1; }

# Print its user and system time
awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / tick}' /proc/$pid/stat
