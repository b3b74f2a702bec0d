* header written for tests/test_settled.py
.option seed=1
.temp 27
.param vdd=1.2
