# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
No test case of the project fails: with the mirror and MIM arrays `make test` ran 199 tests, all
passing (clean-clone `.ci/run` pinned to two cores, 2026-12-24 00:01 UTC). At the sizing's landing it
ran 138, at the commit that added this file 57.

| test | what fails | why it stays |
|---|---|---|
