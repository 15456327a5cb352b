# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` (2 cores, the CI machine's size, nothing else running) of commit 3c64e83, started 2026-12-16 13:05 UTC. The session ended before the run did, so the total is not known: at 13:50 UTC (45 min) liberty.test was still running and abut.test, the cell tests, sweep.test and the small files had not finished. Total wall time over 45 min; the 45-minute target is not met and the 60-minute limit is at risk.

| test file | wall s |
|---|---|
| block.test | 2124 (43 passed, 0 failed) |
| liberty.test | > 2650 (not finished at 13:50) |

Earlier, before template v2, the exhaustive abutment and the hook-free blocks (commit of 2026-12-16 05:46 UTC): 1955 s in all, liberty.test 1651, block.test 1283.
