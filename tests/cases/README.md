# Test cases

Every folder here except `ngspice/` was written by `generate.py` in this folder, so the files must not be edited by hand. Run `python3 tests/cases/generate.py` again after changing it. The generator is deterministic and uses no random data.

`ngspice/format_check.sp` is a hand-written deck that the tests run through ngspice to check the package against a real wrdata record.
