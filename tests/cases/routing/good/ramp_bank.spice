* written by tests/cases/routing/make_cases.py
C0 ramp vss 2e-15
