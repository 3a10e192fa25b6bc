* written by tests/cases/routing/make_cases.py
C0 in vss 2e-15
C1 bias vss 2e-15
C2 nbias vss 2e-15
C3 busy vss 2e-15
