* written by tests/cases/routing/make_cases.py
C0 bias vss 2e-15
C1 hold vss 2e-15
