# DCOC: 0.49 mA a side of quiescent sink current at IN's op/on

Symptom: dcoc_loop, tt: 0.49 mA flowed from each of IN's op/on into cp/cn at rest (the output
pair's tail current). In IN's level shift that is +33 mV (+67 mV a mA,
doc/notes/vce-window.md), which would raise the VGA pair's VCE at ss_cold from 1.59 V to about
1.62 V (not simulated in the whole driver).

Cause: an NMOS sink pair's common-mode current lands on IN's op/on.

Fix: a PMOS source (five units of the 100 uA PMOS reference, 0.5 mA) into each output drain
returns the quiescent current; a 2 kohm rppd between each drain and cp/cn keeps the drains'
capacitance off the 28 GBd path. dcoc_loop: 6-13 uA at rest over the five corners.
dcoc_port, tt: 12.3 fF and 0.49 mS at cp at 14 GHz (with 10 fF of estimated wire).

Met on the way: the wider PMOS reference (40/2 um) lowered its VSG, and XQB1's VCE reached
1.69 V at ff_cold with a 5 kohm collector rppd; 7 kohm gives 0.89-1.52 V.
