| Small IBIS file whose DQ model has no AMI link
[IBIS Ver] 7.0
[File Name] ibis_link_none.ibs
[File Rev] 1.0
[Component] Dasher-strobe
[Manufacturer] Dasher-strobe
[Package]
| variable typ min max
R_pkg 0 NA NA
L_pkg 0 NA NA
C_pkg 0 NA NA
[Pin] signal_name model_name
1    DQ0      DQ_ODT40
2    VSS      GND
[Model] DQ_ODT40
Model_type Input
Vinl = 0.0927
Vinh = 0.1427
C_comp 2.05e-13 1.66e-13 2.45e-13
[Voltage Range] 0.7 0.665 0.735
[GND Clamp]
| voltage     I(typ)        I(min)        I(max)
  -0.100  -2.50000e-03  -2.08000e-03  -3.13000e-03
   0.000   0.00000e+00   0.00000e+00   0.00000e+00
   0.250   6.25000e-03   5.21000e-03   7.81000e-03
[End]
