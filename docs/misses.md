# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
No test case of the project fails: with the mirror and MIM arrays `make test` ran 188 tests, all
passing (`make test`, 2026-12-23 23:39 UTC, 8 cores; the clean-clone CI run pinned to two cores is named
in the issue's closing note). At the sizing's landing it ran 138, at the commit that added this file 57.

| test | what fails | why it stays |
|---|---|---|
