# otaint and ota1: CMFB diode node pole

With the load split into a fixed and a CMFB half on 1/4 um PMOS units, pm_int at tt gave pm_cm_int1 = 6.5 deg, and pm on ota1 with 2/4 um load devices gave pm_cm = 21.7 deg.

The CMFB diode node (da) drives the gates of the controlled load halves. With long, wide PMOS there it carried about 0.6 pF at size 5, and its pole at gm/C fell near 13 MHz, inside the common-mode loop bandwidth.

The CMFB diodes and the controlled load halves now use a 0.3/1.2 um unit, which keeps the W/L of the other PMOS units at a tenth of the gate area. pm_cm rose to 68 deg (int1) and 70 deg (ota1) at tt. The fixed load halves keep their 4 um length for output resistance.
