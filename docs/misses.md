# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
No test case of the project fails: at the sizing's landing `make test` ran 138 tests, all passing
(clean-clone CI run of 2026-12-23, pinned to two cores). At the commit that added this file it ran 57.

| test | what fails | why it stays |
|---|---|---|
