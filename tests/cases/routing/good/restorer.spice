* written by tests/cases/routing/make_cases.py
C0 in vss 2e-15
C1 hold vss 2e-15
C2 out vss 2e-15
