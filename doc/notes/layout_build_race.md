# Layout builds at once

The CI run of commit 120e289 failed after 2633 s; the part of its output that was kept shows the block configurations passing and `make signoff` failing, not which check failed. A whole `.ci/run` of the same commit in a clean clone on the same machine, with an empty HOME and `CI=true`, then ended `SIGNOFF FAIL` for `signoff/poiram.toml`, with every row met: the fault `preamp_limiter_bias_on_tail` counted as not caught, because its build (`make layout` in signoff's copy of the project) failed. The five block configurations passed. Its log ends in the kit's PCell library, as `layout/poiram_latch.py` imported it:

    File ".../sg13g2_pycell_lib/__init__.py", line 244, in __init__
        os.remove(modulePreProcPath)
    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'

## Cause

As it loads, the library writes each PCell module that has defines to a file of a fixed name in the temporary folder (`tempfile.gettempdir()`), imports it and deletes it. Two processes that load the library at the same time share those names: one deletes the file that the other is about to import or delete. Two faults, `preamp_limiter_bias_on_tail` and `ramp_layout_dropped_tie`, each rebuild the layouts, and signoff runs the faults side by side, so their builds can load the library at the same moment. The two earlier whole runs of the same tree passed because their builds did not meet.

Eight processes that only import the library, started at once and three times over on the CI machine: 3 of 24 failed with the shared temporary folder, 0 of 24 with a folder of their own each. The import script was a scratch file outside the project; CI does not run it.

## Fix

`make layout` runs each layout script with `TMPDIR` set to a new folder from `mktemp -d`, and removes it after the script. No two builds then share the library's files. The layouts themselves do not change.

The whole `.ci/run` in a clean clone of commit f1f0e80, with the fix, caught all seven faults and ended `SIGNOFF PASS` for all six configurations.
