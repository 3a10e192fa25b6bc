* written by tests/cases/routing/make_cases.py
C0 out vss 2e-15
C1 bias vss 2e-15
C2 nbias vss 2e-15
