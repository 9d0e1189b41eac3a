* A capacitor card whose value is not a number
C0 RBL3 VSS twelve
