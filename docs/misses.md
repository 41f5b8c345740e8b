# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
At the commit that adds this file, no test case of the project fails; `make test` ran 57 tests, all
passing (clean-clone CI run of 2026-12-23).

| test | what fails | why it stays |
|---|---|---|
