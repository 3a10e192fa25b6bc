* written by tests/cases/routing/make_cases.py
C0 ramp vss 2e-15
C1 hold vss 2e-15
C2 tck vss 2e-15
