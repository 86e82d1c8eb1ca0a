# Python environment in CI

`.ci/run` installs NumPy, SciPy, pytest, `klayout` and Matplotlib for the tests and the benches, which call `python3 scripts/...` through make and `signoff`.

## Failure

`.ci/run` installed these packages with `python3 -m pip install` into the first `python3` on PATH. On a current Debian (13) that is the distribution's own Python, which is marked as externally managed (PEP 668), so pip stops with `error: externally-managed-environment` and `.ci/run` ends before any test runs.

## Fix

`.ci/run` now installs `python3-venv` with make and patch, creates a virtual environment in `build/venv`, installs the same packages into it, and puts `build/venv/bin` first on PATH before it checks the tools and calls `make test`. Every `python3` that the Makefile and the signoff configurations call is then the venv's. The check of `$PYTHON_EXE`, the separate Python with the `klayout` module that draws the layout, is unchanged. `signoff` starts with `#!/bin/sh` and runs its own Python, so the venv does not change it.

## Runs

The install lines of `.ci/run` were copied into a script and run in scratch copies of the project, each with HOME set to a new empty folder:

| `python3` on PATH | venv Python | result |
|---|---|---|
| `/usr/bin/python3` (Debian, externally managed) | 3.13.5 | installed, NumPy 2.5.5, SciPy 1.18.1, pytest 9.2.0, Matplotlib 3.11.2, `klayout.db` imports |
| pyenv 3.11.7, as on the development machine | 3.11.7 | installed, NumPy 2.4.6, SciPy 1.17.1, pytest 9.2.0, Matplotlib 3.11.2, `klayout.db` imports |

In both, `command -v python3` gave the venv's `python3` and `signoff help` started. In the copy with Debian's venv, `make pytest` (the RTL build, then `python3 -m pytest -q tests`) gave 248 passed in 29 s, and `signoff sim signoff/poiram.toml logic_bench` met its row. On the same machine, `/usr/bin/python3 -m pip install --dry-run numpy` stops with `error: externally-managed-environment`.
