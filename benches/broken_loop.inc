* the five blocks as in the top level, with the loop open between feedback and inn
xbias vdd 0 ibias en vref vbp vbn vbc vbd bias_tree
xamp vdd 0 vref inn out n1a n1b vbp vbn vbc en ngcc_amp
xdac vdd 0 vbd cal t0 t1 t2 t3 t4 t5 n1a n1b trim_dac
xsw vdd 0 cal vref out feedback cal_switch
xdet vdd 0 cal out cmp out_detector
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
