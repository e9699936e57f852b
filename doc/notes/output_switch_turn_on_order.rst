Output switch bottom plate below VSS at turn-on
===============================================

After the control of the output switch was rebuilt around one NOR gate and the connect PMOS was lengthened, the connect path started later against the bottom-plate release, and the bottom plate fell to -0.24 V at slow and -40 C while the boost node still rose. The start device was widened from 0.5 to 1 um, so it overpowers the hold device sooner, and the bottom plate now stays above -0.12 V at every corner.
