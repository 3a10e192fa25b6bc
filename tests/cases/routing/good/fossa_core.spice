* written by tests/cases/routing/make_cases.py
Cl0 ramp vss 8e-15
Cr0 ramp vss 3e-15
Cx0 ramp bias 1e-15
Cl1 bias vss 6e-15
Cr1 bias vss 3e-15
Cx1 bias nbias 1e-15
Cl2 nbias vss 4e-15
Cr2 nbias vss 3e-15
Cx2 nbias busy 1e-15
Cl3 busy vss 4e-15
Cr3 busy vss 3e-15
Cx3 busy hold 1e-15
Cl4 hold vss 6e-15
Cr4 hold vss 3e-15
Cx4 hold tck 1e-15
Cl5 tck vss 4e-15
Cr5 tck vss 3e-15
Cx5 tck ramp 1e-15
