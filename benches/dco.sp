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
* change but one is a single acquisition step. A code is held 4 ns to settle, then
* 3 periods at 0.93 of the slow corner's frequency (ss, 1.14 V, -40 C).
vacq_seg6 acq_seg6_src 0
+ pwl(0.000n 0 753.734n 0 753.834n {vdd} 903.329n {vdd} 903.429n 0)
vacq_seg5 acq_seg5_src 0
+ pwl(0.000n 0 675.102n 0 675.202n {vdd} 981.961n {vdd} 982.061n 0)
vacq_seg4 acq_seg4_src 0
+ pwl(0.000n 0 591.881n 0 591.981n {vdd} 1065.182n {vdd} 1065.282n 0)
vacq_seg3 acq_seg3_src 0
+ pwl(0.000n 0 503.068n 0 503.168n {vdd} 1153.995n {vdd} 1154.095n 0)
vacq_seg2 acq_seg2_src 0
+ pwl(0.000n 0 405.990n 0 406.090n {vdd} 1251.073n {vdd} 1251.173n 0)
vacq_seg1 acq_seg1_src 0
+ pwl(0.000n 0 296.506n 0 296.606n {vdd} 1360.557n {vdd} 1360.657n 0)
vacq_seg0 acq_seg0_src 0
+ pwl(0.000n 0 168.745n 0 168.845n {vdd} 1488.318n {vdd} 1488.418n 0)
vacq_bin2 acq_bin2_src 0
+ pwl(0.000n 0 93.667n 0 93.767n {vdd} 168.745n {vdd} 168.845n 0 235.432n 0 235.532n {vdd} 
+ 296.506n {vdd} 296.606n 0 353.087n 0 353.187n {vdd} 405.990n {vdd} 406.090n 0 455.827n 0 
+ 455.927n {vdd} 503.068n {vdd} 503.168n 0 548.249n 0 548.349n {vdd} 591.881n {vdd} 
+ 591.981n 0 634.121n 0 634.221n {vdd} 675.102n {vdd} 675.202n 0 714.940n 0 715.040n {vdd} 
+ 753.734n {vdd} 753.834n 0 791.572n 0 791.672n {vdd} 865.491n {vdd} 865.591n 0 903.329n 0 
+ 903.429n {vdd} 942.123n {vdd} 942.223n 0 981.961n 0 982.061n {vdd} 1022.942n {vdd} 
+ 1023.042n 0 1065.182n 0 1065.282n {vdd} 1108.814n {vdd} 1108.914n 0 1153.995n 0 
+ 1154.095n {vdd} 1201.236n {vdd} 1201.336n 0 1251.073n 0 1251.173n {vdd} 1303.976n {vdd} 
+ 1304.076n 0 1360.557n 0 1360.657n {vdd} 1421.631n {vdd} 1421.731n 0 1488.318n 0 
+ 1488.418n {vdd} 1563.397n {vdd} 1563.497n 0)
vacq_bin1 acq_bin1_src 0
+ pwl(0.000n 0 51.700n 0 51.800n {vdd} 93.667n {vdd} 93.767n 0 132.506n 0 132.606n {vdd} 
+ 168.745n {vdd} 168.845n 0 202.876n 0 202.976n {vdd} 235.432n {vdd} 235.532n 0 266.592n 0 
+ 266.692n {vdd} 296.506n {vdd} 296.606n 0 325.301n 0 325.401n {vdd} 353.087n {vdd} 
+ 353.187n 0 379.956n 0 380.056n {vdd} 405.990n {vdd} 406.090n 0 431.260n 0 431.360n {vdd} 
+ 455.827n {vdd} 455.927n 0 479.747n 0 479.847n {vdd} 503.068n {vdd} 503.168n 0 525.863n 0 
+ 525.963n {vdd} 548.249n {vdd} 548.349n 0 570.249n 0 570.349n {vdd} 591.881n {vdd} 
+ 591.981n 0 613.167n 0 613.267n {vdd} 634.121n {vdd} 634.221n 0 654.762n 0 654.862n {vdd} 
+ 675.102n {vdd} 675.202n 0 695.158n 0 695.258n {vdd} 714.940n {vdd} 715.040n 0 734.462n 0 
+ 734.562n {vdd} 753.734n {vdd} 753.834n 0 772.768n 0 772.868n {vdd} 791.572n {vdd} 
+ 791.672n 0 810.157n 0 810.257n {vdd} 846.906n {vdd} 847.006n 0 865.491n 0 865.591n {vdd} 
+ 884.296n {vdd} 884.396n 0 903.329n 0 903.429n {vdd} 922.602n {vdd} 922.702n 0 942.123n 0 
+ 942.223n {vdd} 961.906n {vdd} 962.006n 0 981.961n 0 982.061n {vdd} 1002.302n {vdd} 
+ 1002.402n 0 1022.942n 0 1023.042n {vdd} 1043.897n {vdd} 1043.997n 0 1065.182n 0 
+ 1065.282n {vdd} 1086.815n {vdd} 1086.915n 0 1108.814n 0 1108.914n {vdd} 1131.200n {vdd} 
+ 1131.300n 0 1153.995n 0 1154.095n {vdd} 1177.316n {vdd} 1177.416n 0 1201.236n 0 
+ 1201.336n {vdd} 1225.804n {vdd} 1225.904n 0 1251.073n 0 1251.173n {vdd} 1277.107n {vdd} 
+ 1277.207n 0 1303.976n 0 1304.076n {vdd} 1331.762n {vdd} 1331.862n 0 1360.557n 0 
+ 1360.657n {vdd} 1390.471n {vdd} 1390.571n 0 1421.631n 0 1421.731n {vdd} 1454.187n {vdd} 
+ 1454.287n 0 1488.318n 0 1488.418n {vdd} 1524.557n {vdd} 1524.657n 0 1563.397n 0 
+ 1563.497n {vdd} 1605.363n {vdd} 1605.463n 0)
vacq_bin0 acq_bin0_src 0
+ pwl(0.000n 0 29.333n 0 29.433n {vdd} 51.700n {vdd} 51.800n 0 73.113n 0 73.213n {vdd} 
+ 93.667n {vdd} 93.767n 0 113.441n 0 113.541n {vdd} 132.506n {vdd} 132.606n 0 150.923n 0 
+ 151.023n {vdd} 168.745n {vdd} 168.845n 0 186.020n 0 186.120n {vdd} 202.876n {vdd} 
+ 202.976n 0 219.339n 0 219.439n {vdd} 235.432n {vdd} 235.532n 0 251.177n 0 251.277n {vdd} 
+ 266.592n {vdd} 266.692n 0 281.696n 0 281.796n {vdd} 296.506n {vdd} 296.606n 0 311.036n 0 
+ 311.136n {vdd} 325.301n {vdd} 325.401n 0 339.314n 0 339.414n {vdd} 353.087n {vdd} 
+ 353.187n 0 366.631n 0 366.731n {vdd} 379.956n {vdd} 380.056n 0 393.073n 0 393.173n {vdd} 
+ 405.990n {vdd} 406.090n 0 418.716n 0 418.816n {vdd} 431.260n {vdd} 431.360n 0 443.628n 0 
+ 443.728n {vdd} 455.827n {vdd} 455.927n 0 467.865n 0 467.965n {vdd} 479.747n {vdd} 
+ 479.847n 0 491.480n 0 491.580n {vdd} 503.068n {vdd} 503.168n 0 514.518n 0 514.618n {vdd} 
+ 525.863n {vdd} 525.963n 0 537.106n 0 537.206n {vdd} 548.249n {vdd} 548.349n 0 559.296n 0 
+ 559.396n {vdd} 570.249n {vdd} 570.349n 0 581.110n 0 581.210n {vdd} 591.881n {vdd} 
+ 591.981n 0 602.566n 0 602.666n {vdd} 613.167n {vdd} 613.267n 0 623.684n 0 623.784n {vdd} 
+ 634.121n {vdd} 634.221n 0 644.480n 0 644.580n {vdd} 654.762n {vdd} 654.862n 0 664.969n 0 
+ 665.069n {vdd} 675.102n {vdd} 675.202n 0 685.165n 0 685.265n {vdd} 695.158n {vdd} 
+ 695.258n 0 705.082n 0 705.182n {vdd} 714.940n {vdd} 715.040n 0 724.733n 0 724.833n {vdd} 
+ 734.462n {vdd} 734.562n 0 744.128n 0 744.228n {vdd} 753.734n {vdd} 753.834n 0 763.280n 0 
+ 763.380n {vdd} 772.768n {vdd} 772.868n 0 782.198n 0 782.298n {vdd} 791.572n {vdd} 
+ 791.672n 0 800.892n 0 800.992n {vdd} 810.157n {vdd} 810.257n 0 819.370n 0 819.470n {vdd} 
+ 837.693n {vdd} 837.793n 0 846.906n 0 847.006n {vdd} 856.172n {vdd} 856.272n 0 865.491n 0 
+ 865.591n {vdd} 874.865n {vdd} 874.965n 0 884.296n 0 884.396n {vdd} 893.783n {vdd} 
+ 893.883n 0 903.329n 0 903.429n {vdd} 912.935n {vdd} 913.035n 0 922.602n 0 922.702n {vdd} 
+ 932.331n {vdd} 932.431n 0 942.123n 0 942.223n {vdd} 951.981n {vdd} 952.081n 0 961.906n 0 
+ 962.006n {vdd} 971.898n {vdd} 971.998n 0 981.961n 0 982.061n {vdd} 992.095n {vdd} 
+ 992.195n 0 1002.302n 0 1002.402n {vdd} 1012.583n {vdd} 1012.683n 0 1022.942n 0 
+ 1023.042n {vdd} 1033.379n {vdd} 1033.479n 0 1043.897n 0 1043.997n {vdd} 1054.497n {vdd} 
+ 1054.597n 0 1065.182n 0 1065.282n {vdd} 1075.954n {vdd} 1076.054n 0 1086.815n 0 
+ 1086.915n {vdd} 1097.767n {vdd} 1097.867n 0 1108.814n 0 1108.914n {vdd} 1119.957n {vdd} 
+ 1120.057n 0 1131.200n 0 1131.300n {vdd} 1142.545n {vdd} 1142.645n 0 1153.995n 0 
+ 1154.095n {vdd} 1165.584n {vdd} 1165.684n 0 1177.316n 0 1177.416n {vdd} 1189.198n {vdd} 
+ 1189.298n 0 1201.236n 0 1201.336n {vdd} 1213.436n {vdd} 1213.536n 0 1225.804n 0 
+ 1225.904n {vdd} 1238.347n {vdd} 1238.447n 0 1251.073n 0 1251.173n {vdd} 1263.990n {vdd} 
+ 1264.090n 0 1277.107n 0 1277.207n {vdd} 1290.432n {vdd} 1290.532n 0 1303.976n 0 
+ 1304.076n {vdd} 1317.749n {vdd} 1317.849n 0 1331.762n 0 1331.862n {vdd} 1346.027n {vdd} 
+ 1346.127n 0 1360.557n 0 1360.657n {vdd} 1375.367n {vdd} 1375.467n 0 1390.471n 0 
+ 1390.571n {vdd} 1405.887n {vdd} 1405.987n 0 1421.631n 0 1421.731n {vdd} 1437.724n {vdd} 
+ 1437.824n 0 1454.187n 0 1454.287n {vdd} 1471.043n {vdd} 1471.143n 0 1488.318n 0 
+ 1488.418n {vdd} 1506.140n {vdd} 1506.240n 0 1524.557n 0 1524.657n {vdd} 1543.623n {vdd} 
+ 1543.723n 0 1563.397n 0 1563.497n {vdd} 1583.950n {vdd} 1584.050n 0 1605.363n 0 
+ 1605.463n {vdd} 1627.731n {vdd} 1627.831n 0)
vtrk trk_src 0
+ pwl(0.000n 0 828.532n 0 828.632n {vdd})

* Window marker: the window index while taps[0] is measured, -1 while the ring settles
vwindow win 0
+ pwl(0 -1 9.999n -1 10.000n 0 29.432n 0 29.433n -1 33.432n -1 33.433n 1 51.799n 1 
+ 51.800n -1 55.799n -1 55.800n 2 73.212n 2 73.213n -1 77.212n -1 77.213n 3 93.766n 3 
+ 93.767n -1 97.766n -1 97.767n 4 113.540n 4 113.541n -1 117.540n -1 117.541n 5 132.605n 5 
+ 132.606n -1 136.605n -1 136.606n 6 151.022n 6 151.023n -1 155.022n -1 155.023n 7 
+ 168.844n 7 168.845n -1 172.844n -1 172.845n 8 186.119n 8 186.120n -1 190.119n -1 
+ 190.120n 9 202.975n 9 202.976n -1 206.975n -1 206.976n 10 219.438n 10 219.439n -1 
+ 223.438n -1 223.439n 11 235.531n 11 235.532n -1 239.531n -1 239.532n 12 251.276n 12 
+ 251.277n -1 255.276n -1 255.277n 13 266.691n 13 266.692n -1 270.691n -1 270.692n 14 
+ 281.795n 14 281.796n -1 285.795n -1 285.796n 15 296.605n 15 296.606n -1 300.605n -1 
+ 300.606n 16 311.135n 16 311.136n -1 315.135n -1 315.136n 17 325.400n 17 325.401n -1 
+ 329.400n -1 329.401n 18 339.413n 18 339.414n -1 343.413n -1 343.414n 19 353.186n 19 
+ 353.187n -1 357.186n -1 357.187n 20 366.730n 20 366.731n -1 370.730n -1 370.731n 21 
+ 380.055n 21 380.056n -1 384.055n -1 384.056n 22 393.172n 22 393.173n -1 397.172n -1 
+ 397.173n 23 406.089n 23 406.090n -1 410.089n -1 410.090n 24 418.815n 24 418.816n -1 
+ 422.815n -1 422.816n 25 431.359n 25 431.360n -1 435.359n -1 435.360n 26 443.727n 26 
+ 443.728n -1 447.727n -1 447.728n 27 455.926n 27 455.927n -1 459.926n -1 459.927n 28 
+ 467.964n 28 467.965n -1 471.964n -1 471.965n 29 479.846n 29 479.847n -1 483.846n -1 
+ 483.847n 30 491.579n 30 491.580n -1 495.579n -1 495.580n 31 503.167n 31 503.168n -1 
+ 507.167n -1 507.168n 32 514.617n 32 514.618n -1 518.617n -1 518.618n 33 525.962n 33 
+ 525.963n -1 529.962n -1 529.963n 34 537.205n 34 537.206n -1 541.205n -1 541.206n 35 
+ 548.348n 35 548.349n -1 552.348n -1 552.349n 36 559.395n 36 559.396n -1 563.395n -1 
+ 563.396n 37 570.348n 37 570.349n -1 574.348n -1 574.349n 38 581.209n 38 581.210n -1 
+ 585.209n -1 585.210n 39 591.980n 39 591.981n -1 595.980n -1 595.981n 40 602.665n 40 
+ 602.666n -1 606.665n -1 606.666n 41 613.266n 41 613.267n -1 617.266n -1 617.267n 42 
+ 623.783n 42 623.784n -1 627.783n -1 627.784n 43 634.220n 43 634.221n -1 638.220n -1 
+ 638.221n 44 644.579n 44 644.580n -1 648.579n -1 648.580n 45 654.861n 45 654.862n -1 
+ 658.861n -1 658.862n 46 665.068n 46 665.069n -1 669.068n -1 669.069n 47 675.201n 47 
+ 675.202n -1 679.201n -1 679.202n 48 685.264n 48 685.265n -1 689.264n -1 689.265n 49 
+ 695.257n 49 695.258n -1 699.257n -1 699.258n 50 705.181n 50 705.182n -1 709.181n -1 
+ 709.182n 51 715.039n 51 715.040n -1 719.039n -1 719.040n 52 724.832n 52 724.833n -1 
+ 728.832n -1 728.833n 53 734.561n 53 734.562n -1 738.561n -1 738.562n 54 744.227n 54 
+ 744.228n -1 748.227n -1 748.228n 55 753.833n 55 753.834n -1 757.833n -1 757.834n 56 
+ 763.379n 56 763.380n -1 767.379n -1 767.380n 57 772.867n 57 772.868n -1 776.867n -1 
+ 776.868n 58 782.297n 58 782.298n -1 786.297n -1 786.298n 59 791.671n 59 791.672n -1 
+ 795.671n -1 795.672n 60 800.991n 60 800.992n -1 804.991n -1 804.992n 61 810.256n 61 
+ 810.257n -1 814.256n -1 814.257n 62 819.469n 62 819.470n -1 823.469n -1 823.470n 63 
+ 828.631n 63 828.632n -1 832.631n -1 832.632n 64 837.792n 64 837.793n -1 841.792n -1 
+ 841.793n 65 847.005n 65 847.006n -1 851.005n -1 851.006n 66 856.271n 66 856.272n -1 
+ 860.271n -1 860.272n 67 865.590n 67 865.591n -1 869.590n -1 869.591n 68 874.964n 68 
+ 874.965n -1 878.964n -1 878.965n 69 884.395n 69 884.396n -1 888.395n -1 888.396n 70 
+ 893.882n 70 893.883n -1 897.882n -1 897.883n 71 903.428n 71 903.429n -1 907.428n -1 
+ 907.429n 72 913.034n 72 913.035n -1 917.034n -1 917.035n 73 922.701n 73 922.702n -1 
+ 926.701n -1 926.702n 74 932.430n 74 932.431n -1 936.430n -1 936.431n 75 942.222n 75 
+ 942.223n -1 946.222n -1 946.223n 76 952.080n 76 952.081n -1 956.080n -1 956.081n 77 
+ 962.005n 77 962.006n -1 966.005n -1 966.006n 78 971.997n 78 971.998n -1 975.997n -1 
+ 975.998n 79 982.060n 79 982.061n -1 986.060n -1 986.061n 80 992.194n 80 992.195n -1 
+ 996.194n -1 996.195n 81 1002.401n 81 1002.402n -1 1006.401n -1 1006.402n 82 1012.682n 82 
+ 1012.683n -1 1016.682n -1 1016.683n 83 1023.041n 83 1023.042n -1 1027.041n -1 
+ 1027.042n 84 1033.478n 84 1033.479n -1 1037.478n -1 1037.479n 85 1043.996n 85 
+ 1043.997n -1 1047.996n -1 1047.997n 86 1054.596n 86 1054.597n -1 1058.596n -1 
+ 1058.597n 87 1065.281n 87 1065.282n -1 1069.281n -1 1069.282n 88 1076.053n 88 
+ 1076.054n -1 1080.053n -1 1080.054n 89 1086.914n 89 1086.915n -1 1090.914n -1 
+ 1090.915n 90 1097.866n 90 1097.867n -1 1101.866n -1 1101.867n 91 1108.913n 91 
+ 1108.914n -1 1112.913n -1 1112.914n 92 1120.056n 92 1120.057n -1 1124.056n -1 
+ 1124.057n 93 1131.299n 93 1131.300n -1 1135.299n -1 1135.300n 94 1142.644n 94 
+ 1142.645n -1 1146.644n -1 1146.645n 95 1154.094n 95 1154.095n -1 1158.094n -1 
+ 1158.095n 96 1165.683n 96 1165.684n -1 1169.683n -1 1169.684n 97 1177.415n 97 
+ 1177.416n -1 1181.415n -1 1181.416n 98 1189.297n 98 1189.298n -1 1193.297n -1 
+ 1193.298n 99 1201.335n 99 1201.336n -1 1205.335n -1 1205.336n 100 1213.535n 100 
+ 1213.536n -1 1217.535n -1 1217.536n 101 1225.903n 101 1225.904n -1 1229.903n -1 
+ 1229.904n 102 1238.446n 102 1238.447n -1 1242.446n -1 1242.447n 103 1251.172n 103 
+ 1251.173n -1 1255.172n -1 1255.173n 104 1264.089n 104 1264.090n -1 1268.089n -1 
+ 1268.090n 105 1277.206n 105 1277.207n -1 1281.206n -1 1281.207n 106 1290.531n 106 
+ 1290.532n -1 1294.531n -1 1294.532n 107 1304.075n 107 1304.076n -1 1308.075n -1 
+ 1308.076n 108 1317.848n 108 1317.849n -1 1321.848n -1 1321.849n 109 1331.861n 109 
+ 1331.862n -1 1335.861n -1 1335.862n 110 1346.126n 110 1346.127n -1 1350.126n -1 
+ 1350.127n 111 1360.656n 111 1360.657n -1 1364.656n -1 1364.657n 112 1375.466n 112 
+ 1375.467n -1 1379.466n -1 1379.467n 113 1390.570n 113 1390.571n -1 1394.570n -1 
+ 1394.571n 114 1405.986n 114 1405.987n -1 1409.986n -1 1409.987n 115 1421.730n 115 
+ 1421.731n -1 1425.730n -1 1425.731n 116 1437.823n 116 1437.824n -1 1441.823n -1 
+ 1441.824n 117 1454.286n 117 1454.287n -1 1458.286n -1 1458.287n 118 1471.142n 118 
+ 1471.143n -1 1475.142n -1 1475.143n 119 1488.417n 119 1488.418n -1 1492.417n -1 
+ 1492.418n 120 1506.239n 120 1506.240n -1 1510.239n -1 1510.240n 121 1524.656n 121 
+ 1524.657n -1 1528.656n -1 1528.657n 122 1543.722n 122 1543.723n -1 1547.722n -1 
+ 1547.723n 123 1563.496n 123 1563.497n -1 1567.496n -1 1567.497n 124 1584.049n 124 
+ 1584.050n -1 1588.049n -1 1588.050n 125 1605.462n 125 1605.463n -1 1609.462n -1 
+ 1609.463n 126 1627.830n 126 1627.831n -1 1631.830n -1 1631.831n 127 1651.262n 127 
+ 1651.263n -1)

* Analysis
* Start the ring away from its balanced point
.ic v(s0)=1.1 v(sb0)=0.4

.options method=trap
.save v(tap0) v(win)
.control
set num_threads=1
tran 20p 1651.3n 0 20p
wrdata dco_tap0.txt v(tap0)
wrdata dco_window.txt v(win)
.endc
.end
