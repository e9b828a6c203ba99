EBERING dco tuning bench

* Supplies
vsupply supply 0 {vdd}
rvdda supply vdda 1
rvddd supply vddd 1

* Bias, enabled throughout
xbias vddd vbias_acq vbias_trk vdda 0 bias

* Oscillator and one tap buffer a stage
xdco acq_seg6 acq_seg5 acq_seg4 acq_seg3 acq_seg2 acq_seg1 acq_seg0 acq_bin2 acq_bin1 acq_bin0
+ trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vbias_acq vbias_trk
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco
xtap0 s0 sb0 tap0 tap4 vdda 0 tap_buffer
xtap1 s1 sb1 tap1 tap5 vdda 0 tap_buffer
xtap2 s2 sb2 tap2 tap6 vdda 0 tap_buffer
xtap3 s3 sb3 tap3 tap7 vdda 0 tap_buffer

* Tap loads
* Each tap carries the Liberty pin capacitance of the TDC cells it drives plus wire; tap0
* also clocks the counter and retime flops and drives a real clk_out buffer.
xload0 tap0 0 cparasitic c=50f
xclkout clk_out tap0 vddd 0 sg13g2_buf_4
xloadout clk_out 0 cparasitic c=50f
xload1 tap1 0 cparasitic c=16f
xload2 tap2 0 cparasitic c=16f
xload3 tap3 0 cparasitic c=16f
xload4 tap4 0 cparasitic c=11f
xload5 tap5 0 cparasitic c=11f
xload6 tap6 0 cparasitic c=11f
xload7 tap7 0 cparasitic c=11f

* Code bits through kit buffers on vddd
xbuf_acq_seg6 acq_seg6 acq_seg6_src vddd 0 sg13g2_buf_1
xbuf_acq_seg5 acq_seg5 acq_seg5_src vddd 0 sg13g2_buf_1
xbuf_acq_seg4 acq_seg4 acq_seg4_src vddd 0 sg13g2_buf_1
xbuf_acq_seg3 acq_seg3 acq_seg3_src vddd 0 sg13g2_buf_1
xbuf_acq_seg2 acq_seg2 acq_seg2_src vddd 0 sg13g2_buf_1
xbuf_acq_seg1 acq_seg1 acq_seg1_src vddd 0 sg13g2_buf_1
xbuf_acq_seg0 acq_seg0 acq_seg0_src vddd 0 sg13g2_buf_1
xbuf_acq_bin2 acq_bin2 acq_bin2_src vddd 0 sg13g2_buf_1
xbuf_acq_bin1 acq_bin1 acq_bin1_src vddd 0 sg13g2_buf_1
xbuf_acq_bin0 acq_bin0 acq_bin0_src vddd 0 sg13g2_buf_1
xbuf_trk7 trk7 trk_src vddd 0 sg13g2_buf_1
xbuf_trk6 trk6 trk_src vddd 0 sg13g2_buf_1
xbuf_trk5 trk5 trk_src vddd 0 sg13g2_buf_1
xbuf_trk4 trk4 trk_src vddd 0 sg13g2_buf_1
xbuf_trk3 trk3 trk_src vddd 0 sg13g2_buf_1
xbuf_trk2 trk2 trk_src vddd 0 sg13g2_buf_1
xbuf_trk1 trk1 trk_src vddd 0 sg13g2_buf_1
xbuf_trk0 trk0 trk_src vddd 0 sg13g2_buf_1

* Code schedule
* Acquisition codes 0 to 63 at tracking 0, then 63 down to 0 at tracking 255, so every
* change but one is a single acquisition step. A code settles for 3 ns plus 1.8 ns for
* every unit switched off (at most 16 ns), 10 ns more after the tracking step, then is
* held 3 periods at 0.93 of the slow corner's frequency (ss, 1.14 V, -40 C).
vacq_seg6 acq_seg6_src 0
+ pwl(0.000n 0 836.334n 0 836.434n {vdd} 1023.129n {vdd} 1023.229n 0)
vacq_seg5 acq_seg5_src 0
+ pwl(0.000n 0 744.102n 0 744.202n {vdd} 1128.361n {vdd} 1128.461n 0)
vacq_seg4 acq_seg4_src 0
+ pwl(0.000n 0 647.281n 0 647.381n {vdd} 1238.182n {vdd} 1238.282n 0)
vacq_seg3 acq_seg3_src 0
+ pwl(0.000n 0 544.868n 0 544.968n {vdd} 1353.595n {vdd} 1353.695n 0)
vacq_seg2 acq_seg2_src 0
+ pwl(0.000n 0 434.190n 0 434.290n {vdd} 1477.273n {vdd} 1477.373n 0)
vacq_seg1 acq_seg1_src 0
+ pwl(0.000n 0 311.106n 0 311.206n {vdd} 1613.357n {vdd} 1613.457n 0)
vacq_seg0 acq_seg0_src 0
+ pwl(0.000n 0 169.745n 0 169.845n {vdd} 1767.718n {vdd} 1767.818n 0)
vacq_bin2 acq_bin2_src 0
+ pwl(0.000n 0 91.467n 0 91.567n {vdd} 169.745n {vdd} 169.845n 0 246.832n 0 246.932n {vdd} 
+ 311.106n {vdd} 311.206n 0 378.087n 0 378.187n {vdd} 434.190n {vdd} 434.290n 0 494.427n 0 
+ 494.527n {vdd} 544.868n {vdd} 544.968n 0 600.449n 0 600.549n {vdd} 647.281n {vdd} 
+ 647.381n 0 699.921n 0 700.021n {vdd} 744.102n {vdd} 744.202n 0 794.340n 0 794.440n {vdd} 
+ 836.334n {vdd} 836.434n 0 884.572n 0 884.672n {vdd} 974.891n {vdd} 974.991n 0 
+ 1023.129n 0 1023.229n {vdd} 1078.123n {vdd} 1078.223n 0 1128.361n 0 1128.461n {vdd} 
+ 1185.542n {vdd} 1185.642n 0 1238.182n 0 1238.282n {vdd} 1298.014n {vdd} 1298.114n 0 
+ 1353.595n 0 1353.695n {vdd} 1417.036n {vdd} 1417.136n 0 1477.273n 0 1477.373n {vdd} 
+ 1546.376n {vdd} 1546.476n 0 1613.357n 0 1613.457n {vdd} 1690.631n {vdd} 1690.731n 0 
+ 1767.718n 0 1767.818n {vdd} 1858.997n {vdd} 1859.097n 0)
vacq_bin1 acq_bin1_src 0
+ pwl(0.000n 0 49.700n 0 49.800n {vdd} 91.467n {vdd} 91.567n 0 133.706n 0 133.806n {vdd} 
+ 169.745n {vdd} 169.845n 0 214.476n 0 214.576n {vdd} 246.832n {vdd} 246.932n 0 281.392n 0 
+ 281.492n {vdd} 311.106n {vdd} 311.206n 0 350.501n 0 350.601n {vdd} 378.087n {vdd} 
+ 378.187n 0 408.356n 0 408.456n {vdd} 434.190n {vdd} 434.290n 0 470.060n 0 470.160n {vdd} 
+ 494.427n {vdd} 494.527n 0 521.747n 0 521.847n {vdd} 544.868n {vdd} 544.968n 0 578.263n 0 
+ 578.363n {vdd} 600.449n {vdd} 600.549n 0 625.849n 0 625.949n {vdd} 647.281n {vdd} 
+ 647.381n 0 679.167n 0 679.267n {vdd} 699.921n {vdd} 700.021n 0 723.962n 0 724.062n {vdd} 
+ 744.102n {vdd} 744.202n 0 774.758n 0 774.858n {vdd} 794.340n {vdd} 794.440n 0 817.262n 0 
+ 817.362n {vdd} 836.334n {vdd} 836.434n 0 865.968n 0 866.068n {vdd} 884.572n {vdd} 
+ 884.672n 0 906.557n 0 906.657n {vdd} 952.906n {vdd} 953.006n 0 974.891n 0 974.991n {vdd} 
+ 1000.696n {vdd} 1000.796n 0 1023.129n 0 1023.229n {vdd} 1055.202n {vdd} 1055.302n 0 
+ 1078.123n 0 1078.223n {vdd} 1104.906n {vdd} 1105.006n 0 1128.361n 0 1128.461n {vdd} 
+ 1161.502n {vdd} 1161.602n 0 1185.542n 0 1185.642n {vdd} 1213.497n {vdd} 1213.597n 0 
+ 1238.182n 0 1238.282n {vdd} 1272.615n {vdd} 1272.715n 0 1298.014n 0 1298.114n {vdd} 
+ 1327.400n {vdd} 1327.500n 0 1353.595n 0 1353.695n {vdd} 1389.716n {vdd} 1389.816n 0 
+ 1417.036n 0 1417.136n {vdd} 1448.604n {vdd} 1448.704n 0 1477.273n 0 1477.373n {vdd} 
+ 1516.107n {vdd} 1516.207n 0 1546.376n 0 1546.476n {vdd} 1581.162n {vdd} 1581.262n 0 
+ 1613.357n 0 1613.457n {vdd} 1656.071n {vdd} 1656.171n 0 1690.631n 0 1690.731n {vdd} 
+ 1730.187n {vdd} 1730.287n 0 1767.718n 0 1767.818n {vdd} 1816.757n {vdd} 1816.857n 0 
+ 1858.997n 0 1859.097n {vdd} 1907.963n {vdd} 1908.063n 0)
vacq_bin0 acq_bin0_src 0
+ pwl(0.000n 0 28.333n 0 28.433n {vdd} 49.700n {vdd} 49.800n 0 71.913n 0 72.013n {vdd} 
+ 91.467n {vdd} 91.567n 0 115.641n 0 115.741n {vdd} 133.706n {vdd} 133.806n 0 152.923n 0 
+ 153.023n {vdd} 169.745n {vdd} 169.845n 0 198.620n 0 198.720n {vdd} 214.476n {vdd} 
+ 214.576n 0 231.739n 0 231.839n {vdd} 246.832n {vdd} 246.932n 0 266.977n 0 267.077n {vdd} 
+ 281.392n {vdd} 281.492n 0 297.296n 0 297.396n {vdd} 311.106n {vdd} 311.206n 0 337.236n 0 
+ 337.336n {vdd} 350.501n {vdd} 350.601n 0 365.314n 0 365.414n {vdd} 378.087n {vdd} 
+ 378.187n 0 396.031n 0 396.131n {vdd} 408.356n {vdd} 408.456n 0 422.273n 0 422.373n {vdd} 
+ 434.190n {vdd} 434.290n 0 458.516n 0 458.616n {vdd} 470.060n {vdd} 470.160n 0 483.228n 0 
+ 483.328n {vdd} 494.427n {vdd} 494.527n 0 510.865n 0 510.965n {vdd} 521.747n {vdd} 
+ 521.847n 0 534.280n 0 534.380n {vdd} 544.868n {vdd} 544.968n 0 567.918n 0 568.018n {vdd} 
+ 578.263n {vdd} 578.363n 0 590.306n 0 590.406n {vdd} 600.449n {vdd} 600.549n 0 615.896n 0 
+ 615.996n {vdd} 625.849n {vdd} 625.949n 0 637.510n 0 637.610n {vdd} 647.281n {vdd} 
+ 647.381n 0 669.566n 0 669.666n {vdd} 679.167n {vdd} 679.267n 0 690.484n 0 690.584n {vdd} 
+ 699.921n {vdd} 700.021n 0 714.680n 0 714.780n {vdd} 723.962n {vdd} 724.062n 0 734.969n 0 
+ 735.069n {vdd} 744.102n {vdd} 744.202n 0 765.765n 0 765.865n {vdd} 774.758n {vdd} 
+ 774.858n 0 785.482n 0 785.582n {vdd} 794.340n {vdd} 794.440n 0 808.533n 0 808.633n {vdd} 
+ 817.262n {vdd} 817.362n 0 827.728n 0 827.828n {vdd} 836.334n {vdd} 836.434n 0 857.480n 0 
+ 857.580n {vdd} 865.968n {vdd} 866.068n 0 876.198n 0 876.298n {vdd} 884.572n {vdd} 
+ 884.672n 0 898.292n 0 898.392n {vdd} 906.557n {vdd} 906.657n 0 916.570n 0 916.670n {vdd} 
+ 942.893n {vdd} 942.993n 0 952.906n 0 953.006n {vdd} 964.772n {vdd} 964.872n 0 974.891n 0 
+ 974.991n {vdd} 990.465n {vdd} 990.565n 0 1000.696n 0 1000.796n {vdd} 1012.783n {vdd} 
+ 1012.883n 0 1023.129n 0 1023.229n {vdd} 1044.735n {vdd} 1044.835n 0 1055.202n 0 
+ 1055.302n {vdd} 1067.531n {vdd} 1067.631n 0 1078.123n 0 1078.223n {vdd} 1094.181n {vdd} 
+ 1094.281n 0 1104.906n 0 1105.006n {vdd} 1117.498n {vdd} 1117.598n 0 1128.361n 0 
+ 1128.461n {vdd} 1150.495n {vdd} 1150.595n 0 1161.502n 0 1161.602n {vdd} 1174.383n {vdd} 
+ 1174.483n 0 1185.542n 0 1185.642n {vdd} 1202.179n {vdd} 1202.279n 0 1213.497n 0 
+ 1213.597n {vdd} 1226.697n {vdd} 1226.797n 0 1238.182n 0 1238.282n {vdd} 1260.954n {vdd} 
+ 1261.054n 0 1272.615n 0 1272.715n {vdd} 1286.167n {vdd} 1286.267n 0 1298.014n 0 
+ 1298.114n {vdd} 1315.357n {vdd} 1315.457n 0 1327.400n 0 1327.500n {vdd} 1341.345n {vdd} 
+ 1341.445n 0 1353.595n 0 1353.695n {vdd} 1377.184n {vdd} 1377.284n 0 1389.716n 0 
+ 1389.816n {vdd} 1404.198n {vdd} 1404.298n 0 1417.036n 0 1417.136n {vdd} 1435.436n {vdd} 
+ 1435.536n 0 1448.604n 0 1448.704n {vdd} 1463.747n {vdd} 1463.847n 0 1477.273n 0 
+ 1477.373n {vdd} 1502.190n {vdd} 1502.290n 0 1516.107n 0 1516.207n {vdd} 1532.032n {vdd} 
+ 1532.132n 0 1546.376n 0 1546.476n {vdd} 1566.349n {vdd} 1566.449n 0 1581.162n 0 
+ 1581.262n {vdd} 1598.027n {vdd} 1598.127n 0 1613.357n 0 1613.457n {vdd} 1640.167n {vdd} 
+ 1640.267n 0 1656.071n 0 1656.171n {vdd} 1674.087n {vdd} 1674.187n 0 1690.631n 0 
+ 1690.731n {vdd} 1712.924n {vdd} 1713.024n 0 1730.187n 0 1730.287n {vdd} 1749.643n {vdd} 
+ 1749.743n 0 1767.718n 0 1767.818n {vdd} 1797.540n {vdd} 1797.640n 0 1816.757n 0 
+ 1816.857n {vdd} 1838.423n {vdd} 1838.523n 0 1858.997n 0 1859.097n {vdd} 1885.750n {vdd} 
+ 1885.850n 0 1907.963n 0 1908.063n {vdd} 1932.931n {vdd} 1933.031n 0)
vtrk trk_src 0
+ pwl(0.000n 0 924.732n 0 924.832n {vdd})

* Window marker: the window index while taps[0] is measured, -1 while the ring settles
vwindow win 0
+ pwl(0 -1 8.999n -1 9.000n 0 28.432n 0 28.433n -1 31.432n -1 31.433n 1 49.799n 1 
+ 49.800n -1 54.599n -1 54.600n 2 72.012n 2 72.013n -1 75.012n -1 75.013n 3 91.566n 3 
+ 91.567n -1 99.966n -1 99.967n 4 115.740n 4 115.741n -1 118.740n -1 118.741n 5 133.805n 5 
+ 133.806n -1 138.605n -1 138.606n 6 153.022n 6 153.023n -1 156.022n -1 156.023n 7 
+ 169.844n 7 169.845n -1 185.444n -1 185.445n 8 198.719n 8 198.720n -1 201.719n -1 
+ 201.720n 9 214.575n 9 214.576n -1 219.375n -1 219.376n 10 231.838n 10 231.839n -1 
+ 234.838n -1 234.839n 11 246.931n 11 246.932n -1 255.331n -1 255.332n 12 267.076n 12 
+ 267.077n -1 270.076n -1 270.077n 13 281.491n 13 281.492n -1 286.291n -1 286.292n 14 
+ 297.395n 14 297.396n -1 300.395n -1 300.396n 15 311.205n 15 311.206n -1 326.805n -1 
+ 326.806n 16 337.335n 16 337.336n -1 340.335n -1 340.336n 17 350.600n 17 350.601n -1 
+ 355.400n -1 355.401n 18 365.413n 18 365.414n -1 368.413n -1 368.414n 19 378.186n 19 
+ 378.187n -1 386.586n -1 386.587n 20 396.130n 20 396.131n -1 399.130n -1 399.131n 21 
+ 408.455n 21 408.456n -1 413.255n -1 413.256n 22 422.372n 22 422.373n -1 425.372n -1 
+ 425.373n 23 434.289n 23 434.290n -1 449.889n -1 449.890n 24 458.615n 24 458.616n -1 
+ 461.615n -1 461.616n 25 470.159n 25 470.160n -1 474.959n -1 474.960n 26 483.327n 26 
+ 483.328n -1 486.327n -1 486.328n 27 494.526n 27 494.527n -1 502.926n -1 502.927n 28 
+ 510.964n 28 510.965n -1 513.964n -1 513.965n 29 521.846n 29 521.847n -1 526.646n -1 
+ 526.647n 30 534.379n 30 534.380n -1 537.379n -1 537.380n 31 544.967n 31 544.968n -1 
+ 560.567n -1 560.568n 32 568.017n 32 568.018n -1 571.017n -1 571.018n 33 578.362n 33 
+ 578.363n -1 583.162n -1 583.163n 34 590.405n 34 590.406n -1 593.405n -1 593.406n 35 
+ 600.548n 35 600.549n -1 608.948n -1 608.949n 36 615.995n 36 615.996n -1 618.995n -1 
+ 618.996n 37 625.948n 37 625.949n -1 630.748n -1 630.749n 38 637.609n 38 637.610n -1 
+ 640.609n -1 640.610n 39 647.380n 39 647.381n -1 662.980n -1 662.981n 40 669.665n 40 
+ 669.666n -1 672.665n -1 672.666n 41 679.266n 41 679.267n -1 684.066n -1 684.067n 42 
+ 690.583n 42 690.584n -1 693.583n -1 693.584n 43 700.020n 43 700.021n -1 708.420n -1 
+ 708.421n 44 714.779n 44 714.780n -1 717.779n -1 717.780n 45 724.061n 45 724.062n -1 
+ 728.861n -1 728.862n 46 735.068n 46 735.069n -1 738.068n -1 738.069n 47 744.201n 47 
+ 744.202n -1 759.801n -1 759.802n 48 765.864n 48 765.865n -1 768.864n -1 768.865n 49 
+ 774.857n 49 774.858n -1 779.657n -1 779.658n 50 785.581n 50 785.582n -1 788.581n -1 
+ 788.582n 51 794.439n 51 794.440n -1 802.839n -1 802.840n 52 808.632n 52 808.633n -1 
+ 811.632n -1 811.633n 53 817.361n 53 817.362n -1 822.161n -1 822.162n 54 827.827n 54 
+ 827.828n -1 830.827n -1 830.828n 55 836.433n 55 836.434n -1 852.033n -1 852.034n 56 
+ 857.579n 56 857.580n -1 860.579n -1 860.580n 57 866.067n 57 866.068n -1 870.867n -1 
+ 870.868n 58 876.297n 58 876.298n -1 879.297n -1 879.298n 59 884.671n 59 884.672n -1 
+ 893.071n -1 893.072n 60 898.391n 60 898.392n -1 901.391n -1 901.392n 61 906.656n 61 
+ 906.657n -1 911.456n -1 911.457n 62 916.669n 62 916.670n -1 919.669n -1 919.670n 63 
+ 924.831n 63 924.832n -1 937.831n -1 937.832n 64 942.992n 64 942.993n -1 947.792n -1 
+ 947.793n 65 953.005n 65 953.006n -1 959.605n -1 959.606n 66 964.871n 66 964.872n -1 
+ 969.671n -1 969.672n 67 974.990n 67 974.991n -1 985.190n -1 985.191n 68 990.564n 68 
+ 990.565n -1 995.364n -1 995.365n 69 1000.795n 69 1000.796n -1 1007.395n -1 1007.396n 70 
+ 1012.882n 70 1012.883n -1 1017.682n -1 1017.683n 71 1023.228n 71 1023.229n -1 
+ 1039.228n -1 1039.229n 72 1044.834n 72 1044.835n -1 1049.634n -1 1049.635n 73 
+ 1055.301n 73 1055.302n -1 1061.901n -1 1061.902n 74 1067.630n 74 1067.631n -1 
+ 1072.430n -1 1072.431n 75 1078.222n 75 1078.223n -1 1088.422n -1 1088.423n 76 
+ 1094.280n 76 1094.281n -1 1099.080n -1 1099.081n 77 1105.005n 77 1105.006n -1 
+ 1111.605n -1 1111.606n 78 1117.597n 78 1117.598n -1 1122.397n -1 1122.398n 79 
+ 1128.460n 79 1128.461n -1 1144.460n -1 1144.461n 80 1150.594n 80 1150.595n -1 
+ 1155.394n -1 1155.395n 81 1161.601n 81 1161.602n -1 1168.201n -1 1168.202n 82 
+ 1174.482n 82 1174.483n -1 1179.282n -1 1179.283n 83 1185.641n 83 1185.642n -1 
+ 1195.841n -1 1195.842n 84 1202.278n 84 1202.279n -1 1207.078n -1 1207.079n 85 
+ 1213.596n 85 1213.597n -1 1220.196n -1 1220.197n 86 1226.796n 86 1226.797n -1 
+ 1231.596n -1 1231.597n 87 1238.281n 87 1238.282n -1 1254.281n -1 1254.282n 88 
+ 1261.053n 88 1261.054n -1 1265.853n -1 1265.854n 89 1272.714n 89 1272.715n -1 
+ 1279.314n -1 1279.315n 90 1286.266n 90 1286.267n -1 1291.066n -1 1291.067n 91 
+ 1298.113n 91 1298.114n -1 1308.313n -1 1308.314n 92 1315.456n 92 1315.457n -1 
+ 1320.256n -1 1320.257n 93 1327.499n 93 1327.500n -1 1334.099n -1 1334.100n 94 
+ 1341.444n 94 1341.445n -1 1346.244n -1 1346.245n 95 1353.694n 95 1353.695n -1 
+ 1369.694n -1 1369.695n 96 1377.283n 96 1377.284n -1 1382.083n -1 1382.084n 97 
+ 1389.815n 97 1389.816n -1 1396.415n -1 1396.416n 98 1404.297n 98 1404.298n -1 
+ 1409.097n -1 1409.098n 99 1417.135n 99 1417.136n -1 1427.335n -1 1427.336n 100 
+ 1435.535n 100 1435.536n -1 1440.335n -1 1440.336n 101 1448.703n 101 1448.704n -1 
+ 1455.303n -1 1455.304n 102 1463.846n 102 1463.847n -1 1468.646n -1 1468.647n 103 
+ 1477.372n 103 1477.373n -1 1493.372n -1 1493.373n 104 1502.289n 104 1502.290n -1 
+ 1507.089n -1 1507.090n 105 1516.206n 105 1516.207n -1 1522.806n -1 1522.807n 106 
+ 1532.131n 106 1532.132n -1 1536.931n -1 1536.932n 107 1546.475n 107 1546.476n -1 
+ 1556.675n -1 1556.676n 108 1566.448n 108 1566.449n -1 1571.248n -1 1571.249n 109 
+ 1581.261n 109 1581.262n -1 1587.861n -1 1587.862n 110 1598.126n 110 1598.127n -1 
+ 1602.926n -1 1602.927n 111 1613.456n 111 1613.457n -1 1629.456n -1 1629.457n 112 
+ 1640.266n 112 1640.267n -1 1645.066n -1 1645.067n 113 1656.170n 113 1656.171n -1 
+ 1662.770n -1 1662.771n 114 1674.186n 114 1674.187n -1 1678.986n -1 1678.987n 115 
+ 1690.730n 115 1690.731n -1 1700.930n -1 1700.931n 116 1713.023n 116 1713.024n -1 
+ 1717.823n -1 1717.824n 117 1730.286n 117 1730.287n -1 1736.886n -1 1736.887n 118 
+ 1749.742n 118 1749.743n -1 1754.542n -1 1754.543n 119 1767.817n 119 1767.818n -1 
+ 1783.817n -1 1783.818n 120 1797.639n 120 1797.640n -1 1802.439n -1 1802.440n 121 
+ 1816.856n 121 1816.857n -1 1823.456n -1 1823.457n 122 1838.522n 122 1838.523n -1 
+ 1843.322n -1 1843.323n 123 1859.096n 123 1859.097n -1 1869.296n -1 1869.297n 124 
+ 1885.849n 124 1885.850n -1 1890.649n -1 1890.650n 125 1908.062n 125 1908.063n -1 
+ 1914.662n -1 1914.663n 126 1933.030n 126 1933.031n -1 1937.830n -1 1937.831n 127 
+ 1957.262n 127 1957.263n -1)

* Analysis
* Start the ring away from its balanced point
.ic v(s0)=1.1 v(sb0)=0.4

.options method=trap
.save v(tap0) v(win)
.control
set num_threads=1
tran 20p 1957.3n 0 20p
wrdata dco_tap0.txt v(tap0)
wrdata dco_window.txt v(win)
.endc
.end
