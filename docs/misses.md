# Listed misses

Test cases that fail and stay in, each an expected failure with its reason. None fails CI.

| test | what fails | why it stays |
|---|---|---|
