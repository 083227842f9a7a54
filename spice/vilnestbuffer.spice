* analog top level, the SAR logic and its standard cells sit in the testbench
.subckt vilnestbuffer VDD VSS VREF IBIAS EN CAL T0 T1 T2 T3 T4 T5 OUT CMP
xbias VDD VSS IBIAS EN VREF VBP VBN VBC VBD bias_tree
xamp VDD VSS VREF INN OUT N1A N1B VBP VBN VBC EN ngcc_amp
xdac VDD VSS VBD CAL T0 T1 T2 T3 T4 T5 N1A N1B trim_dac
xsw VDD VSS CAL VREF OUT INN cal_switch
xdet VDD VSS CAL OUT CMP out_detector
.ends
