# Reading a written Liberty: the project's reader against liberty-parser

The project reads the Liberty it writes with its own reader and the kits' Liberty with
liberty-parser. The charge, consistency and arc-set checks, zload, dcalc and replay use that
reader because it is about three times faster on a written library and numbers lines as an editor
does, from 1, where liberty-parser counts them from 0.

Run: measured on 2026-12-19 at 21:32 UTC at commit 44afe3c, on the hd library of the run
`python3 -m udtwin run` of 2026-12-19 21:26 UTC
(`build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib`, 1,746,652 bytes, 10,487 lines). At that
commit the reader was `udtwin.checks.load_library`. It is now `udtwin.liberty.read.load_library`,
and the project holds no later timing of it. Each reader was timed with
`python3 -m timeit -n 1 -r 3` (best of 3) and then given the same library with one edit in the
middle. The commands, as run at 44afe3c:

    python3 -m timeit -n 1 -r 3 -s "from liberty.parser import parse_liberty; p = 'build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib'" "parse_liberty(open(p).read())"
    python3 -m timeit -n 1 -r 3 -s "from udtwin.checks import load_library; p = 'build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib'" "assert load_library(p).error is None"

| Reader | Best of 3 | Line 5240 inserted as `@@ garbled ;;` | Closing brace of a vector (line 5239) deleted |
|---|---|---|---|
| liberty-parser `parse_liberty` | 1.45 s | error on line 5239 | error on line 10486 (end of file) |
| `udtwin.checks.load_library` (now `udtwin.liberty.read.load_library`) | 0.437 s | line 5240 | line 10487 (end of file), library group opened at line 17 not closed |

Neither reader can place a missing closing brace, because the groups after it still nest legally.
