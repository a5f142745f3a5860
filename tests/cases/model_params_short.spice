.param gm1=4.02e-4 go1=7.9e-6 c1=6.1e-14 gm3=5.2e-4 c3=1.48e-13 cc=7.7e-13 rz=693 gm6=4.5e-3 go2=1.5e-5 c2=1.5e-13 cin=1.6e-14 i5=6e-5
