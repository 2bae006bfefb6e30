* Bias mirror bank

.subckt bias_mirrors NBIAS PDH VDD VSS

* mirror the reference
* One 20u x 3u finger at 5 uA is the unit that the tail (4 fingers) and the sink (16 fingers) copy.
XM0 NBIAS NBIAS VSS VSS sg13_hv_nmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* hold NBIAS at VSS in power-down
* About 1 kOhm on at 3 V of gate drive, so an IREF source left on lifts NBIAS by only a few mV.
* Its 2 um of drain adds about 3 fF to the 5 pF of mirror gates on NBIAS.
XMPD NBIAS PDH VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_mirrors
