# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.
No test case of the project fails. With the geometric check's weakness cases (design review G1)
`make test` ran 205 tests, all passing (clean-clone `.ci/run` pinned to two cores, 2026-12-24 00:23 UTC,
with a PATH whose first `python3` is 3.13; again at 00:30 UTC with the usual PATH). Five of G1's six tests
failed before the check was mended (the sixth, a wide-sided ring with every contact, passed before and
after); all pass now, so none is listed. With the mirror and MIM
arrays it ran 199, at the sizing's landing 138, at the commit that added this file 57.

| test | what fails | why it stays |
|---|---|---|
