* Unit block of the rated domain
* Chains of one, three and five inv_1 from IN0, IN1 and IN2. An odd chain leaks more
* with one input state than with the other, so each input moves the block's leakage.
* ogee__inv_1 pins: A VGND VNB VPB VPWR Y

.subckt ogee_unit RAIL VGND IN0 IN1 IN2

* chain of one
X0a IN0 VGND VGND RAIL RAIL N0a ogee__inv_1

* chain of three
X1a IN1 VGND VGND RAIL RAIL N1a ogee__inv_1
X1b N1a VGND VGND RAIL RAIL N1b ogee__inv_1
X1c N1b VGND VGND RAIL RAIL N1c ogee__inv_1

* chain of five
X2a IN2 VGND VGND RAIL RAIL N2a ogee__inv_1
X2b N2a VGND VGND RAIL RAIL N2b ogee__inv_1
X2c N2b VGND VGND RAIL RAIL N2c ogee__inv_1
X2d N2c VGND VGND RAIL RAIL N2d ogee__inv_1
X2e N2d VGND VGND RAIL RAIL N2e ogee__inv_1

.ends ogee_unit
