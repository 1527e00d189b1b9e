# Standby probes lost under a project path with capitals

`make datasheet` run in a clone under /work/runB/main stopped every standby run with `Error: RHS
"source_line + " invalid`. The standby bench finds the footer, clamp and control devices by
running scripts/source_line.py from a backtick command in a `set` line, and ngspice folds a `set`
line to lower case before it runs the command, so python3 looked for /work/runb/main/scripts and
the probe lists came back empty. Every run under a lower-case path, CI's among them, had passed.

The two lines now use `setcs`, which keeps the case. The standby bench at ff_hot then ran in the
same clone and gave 115.71 nA and a reduction of 11.53, the figures of CI at that corner
(`signoff sim signoff/sweeps/datasheet.toml standby --corner ff_hot`, the clone of 59ef221 with the
changed deck). The other decks that name the project's path do so in `.include`, `.model` and
`shell` lines, which ngspice does not fold, and the access, power and wake-up runs of the same
`make datasheet` passed.
