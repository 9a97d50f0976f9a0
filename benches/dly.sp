dly deskew line at 32 codes and under code steps

vsup vdd 0 {vdd}
vbench vb 0 {vdd}

* clock from 50 ohm through two kit inverters
vck ck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ck ck1 50
xd1n ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p ck2 ck1 vb vb sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xd2n ckin ck2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ckin ck2 vb vb sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38

* code bits through 50 ohm
* The code climbs from 0 to 31 one step every 7 ns. From 224 ns it moves one step every
* 4 ns, down to 24, then 24/23 down and up at eight phases 125 ps apart with the bits
* 12.5 ps apart in either order, then the same for 16/15, 8/7 and 1/0.
vcode0 cs0 0 pwl(
+ 0.0000n 0 7.2000n 0 7.2500n {vdd} 14.2000n {vdd} 14.2500n 0 21.2000n 0 21.2500n {vdd} 28.2000n {vdd}
+ 28.2500n 0 35.2000n 0 35.2500n {vdd} 42.2000n {vdd} 42.2500n 0 49.2000n 0 49.2500n {vdd} 56.2000n {vdd}
+ 56.2500n 0 63.2000n 0 63.2500n {vdd} 70.2000n {vdd} 70.2500n 0 77.2000n 0 77.2500n {vdd} 84.2000n {vdd}
+ 84.2500n 0 91.2000n 0 91.2500n {vdd} 98.2000n {vdd} 98.2500n 0 105.2000n 0 105.2500n {vdd} 112.2000n {vdd}
+ 112.2500n 0 119.2000n 0 119.2500n {vdd} 126.2000n {vdd} 126.2500n 0 133.2000n 0 133.2500n {vdd} 140.2000n {vdd}
+ 140.2500n 0 147.2000n 0 147.2500n {vdd} 154.2000n {vdd} 154.2500n 0 161.2000n 0 161.2500n {vdd} 168.2000n {vdd}
+ 168.2500n 0 175.2000n 0 175.2500n {vdd} 182.2000n {vdd} 182.2500n 0 189.2000n 0 189.2500n {vdd} 196.2000n {vdd}
+ 196.2500n 0 203.2000n 0 203.2500n {vdd} 210.2000n {vdd} 210.2500n 0 217.2000n 0 217.2500n {vdd} 224.2000n {vdd}
+ 224.2500n 0 228.2000n 0 228.2500n {vdd} 232.2000n {vdd} 232.2500n 0 236.2000n 0 236.2500n {vdd} 240.2000n {vdd}
+ 240.2500n 0 244.2000n 0 244.2500n {vdd} 248.2000n {vdd} 248.2500n 0 252.2000n 0 252.2500n {vdd} 256.2000n {vdd}
+ 256.2500n 0 260.3250n 0 260.3750n {vdd} 264.3250n {vdd} 264.3750n 0 268.4500n 0 268.5000n {vdd} 272.4500n {vdd}
+ 272.5000n 0 276.5750n 0 276.6250n {vdd} 280.5750n {vdd} 280.6250n 0 284.7000n 0 284.7500n {vdd} 288.7000n {vdd}
+ 288.7500n 0 292.8250n 0 292.8750n {vdd} 296.8250n {vdd} 296.8750n 0 300.9500n 0 301.0000n {vdd} 304.9500n {vdd}
+ 305.0000n 0 309.0750n 0 309.1250n {vdd} 313.0750n {vdd} 313.1250n 0 316.2500n 0 316.3000n {vdd} 320.2500n {vdd}
+ 320.3000n 0 324.3750n 0 324.4250n {vdd} 328.3750n {vdd} 328.4250n 0 332.5000n 0 332.5500n {vdd} 336.5000n {vdd}
+ 336.5500n 0 340.6250n 0 340.6750n {vdd} 344.6250n {vdd} 344.6750n 0 348.7500n 0 348.8000n {vdd} 352.7500n {vdd}
+ 352.8000n 0 356.8750n 0 356.9250n {vdd} 360.8750n {vdd} 360.9250n 0 365.0000n 0 365.0500n {vdd} 369.0000n {vdd}
+ 369.0500n 0 373.1250n 0 373.1750n {vdd} 377.1250n {vdd} 377.1750n 0 380.2000n 0 380.2500n {vdd} 384.2000n {vdd}
+ 384.2500n 0 388.2000n 0 388.2500n {vdd} 392.2000n {vdd} 392.2500n 0 396.2000n 0 396.2500n {vdd} 400.2000n {vdd}
+ 400.2500n 0 404.2000n 0 404.2500n {vdd} 408.2000n {vdd} 408.2500n 0 412.2000n 0 412.2500n {vdd} 416.2000n {vdd}
+ 416.2500n 0 420.3250n 0 420.3750n {vdd} 424.3250n {vdd} 424.3750n 0 428.4500n 0 428.5000n {vdd} 432.4500n {vdd}
+ 432.5000n 0 436.5750n 0 436.6250n {vdd} 440.5750n {vdd} 440.6250n 0 444.7000n 0 444.7500n {vdd} 448.7000n {vdd}
+ 448.7500n 0 452.8250n 0 452.8750n {vdd} 456.8250n {vdd} 456.8750n 0 460.9500n 0 461.0000n {vdd} 464.9500n {vdd}
+ 465.0000n 0 469.0750n 0 469.1250n {vdd} 473.0750n {vdd} 473.1250n 0 476.2500n 0 476.3000n {vdd} 480.2500n {vdd}
+ 480.3000n 0 484.3750n 0 484.4250n {vdd} 488.3750n {vdd} 488.4250n 0 492.5000n 0 492.5500n {vdd} 496.5000n {vdd}
+ 496.5500n 0 500.6250n 0 500.6750n {vdd} 504.6250n {vdd} 504.6750n 0 508.7500n 0 508.8000n {vdd} 512.7500n {vdd}
+ 512.8000n 0 516.8750n 0 516.9250n {vdd} 520.8750n {vdd} 520.9250n 0 525.0000n 0 525.0500n {vdd} 529.0000n {vdd}
+ 529.0500n 0 533.1250n 0 533.1750n {vdd} 537.1250n {vdd} 537.1750n 0 540.2000n 0 540.2500n {vdd} 544.2000n {vdd}
+ 544.2500n 0 548.2000n 0 548.2500n {vdd} 552.2000n {vdd} 552.2500n 0 556.2000n 0 556.2500n {vdd} 560.2000n {vdd}
+ 560.2500n 0 564.2000n 0 564.2500n {vdd} 568.2000n {vdd} 568.2500n 0 572.2000n 0 572.2500n {vdd} 576.2000n {vdd}
+ 576.2500n 0 580.3250n 0 580.3750n {vdd} 584.3250n {vdd} 584.3750n 0 588.4500n 0 588.5000n {vdd} 592.4500n {vdd}
+ 592.5000n 0 596.5750n 0 596.6250n {vdd} 600.5750n {vdd} 600.6250n 0 604.7000n 0 604.7500n {vdd} 608.7000n {vdd}
+ 608.7500n 0 612.8250n 0 612.8750n {vdd} 616.8250n {vdd} 616.8750n 0 620.9500n 0 621.0000n {vdd} 624.9500n {vdd}
+ 625.0000n 0 629.0750n 0 629.1250n {vdd} 633.0750n {vdd} 633.1250n 0 636.2500n 0 636.3000n {vdd} 640.2500n {vdd}
+ 640.3000n 0 644.3750n 0 644.4250n {vdd} 648.3750n {vdd} 648.4250n 0 652.5000n 0 652.5500n {vdd} 656.5000n {vdd}
+ 656.5500n 0 660.6250n 0 660.6750n {vdd} 664.6250n {vdd} 664.6750n 0 668.7500n 0 668.8000n {vdd} 672.7500n {vdd}
+ 672.8000n 0 676.8750n 0 676.9250n {vdd} 680.8750n {vdd} 680.9250n 0 685.0000n 0 685.0500n {vdd} 689.0000n {vdd}
+ 689.0500n 0 693.1250n 0 693.1750n {vdd} 697.1250n {vdd} 697.1750n 0 700.2000n 0 700.2500n {vdd} 704.2000n {vdd}
+ 704.2500n 0 708.2000n 0 708.2500n {vdd} 712.2000n {vdd} 712.2500n 0 716.2000n 0 716.2500n {vdd} 720.2000n {vdd}
+ 720.2500n 0 724.2000n 0 724.2500n {vdd} 728.2000n {vdd} 728.2500n 0 732.2000n 0 732.2500n {vdd} 736.3250n {vdd}
+ 736.3750n 0 740.3250n 0 740.3750n {vdd} 744.4500n {vdd} 744.5000n 0 748.4500n 0 748.5000n {vdd} 752.5750n {vdd}
+ 752.6250n 0 756.5750n 0 756.6250n {vdd} 760.7000n {vdd} 760.7500n 0 764.7000n 0 764.7500n {vdd} 768.8250n {vdd}
+ 768.8750n 0 772.8250n 0 772.8750n {vdd} 776.9500n {vdd} 777.0000n 0 780.9500n 0 781.0000n {vdd} 785.0750n {vdd}
+ 785.1250n 0 789.0750n 0 789.1250n {vdd} 792.2500n {vdd} 792.3000n 0 796.2500n 0 796.3000n {vdd} 800.3750n {vdd}
+ 800.4250n 0 804.3750n 0 804.4250n {vdd} 808.5000n {vdd} 808.5500n 0 812.5000n 0 812.5500n {vdd} 816.6250n {vdd}
+ 816.6750n 0 820.6250n 0 820.6750n {vdd} 824.7500n {vdd} 824.8000n 0 828.7500n 0 828.8000n {vdd} 832.8750n {vdd}
+ 832.9250n 0 836.8750n 0 836.9250n {vdd} 841.0000n {vdd} 841.0500n 0 845.0000n 0 845.0500n {vdd} 849.1250n {vdd}
+ 849.1750n 0 853.1250n 0 853.1750n {vdd})
vcode1 cs1 0 pwl(
+ 0.0000n 0 14.2000n 0 14.2500n {vdd} 28.2000n {vdd} 28.2500n 0 42.2000n 0 42.2500n {vdd} 56.2000n {vdd}
+ 56.2500n 0 70.2000n 0 70.2500n {vdd} 84.2000n {vdd} 84.2500n 0 98.2000n 0 98.2500n {vdd} 112.2000n {vdd}
+ 112.2500n 0 126.2000n 0 126.2500n {vdd} 140.2000n {vdd} 140.2500n 0 154.2000n 0 154.2500n {vdd} 168.2000n {vdd}
+ 168.2500n 0 182.2000n 0 182.2500n {vdd} 196.2000n {vdd} 196.2500n 0 210.2000n 0 210.2500n {vdd} 228.2000n {vdd}
+ 228.2500n 0 236.2000n 0 236.2500n {vdd} 244.2000n {vdd} 244.2500n 0 252.2125n 0 252.2625n {vdd} 256.2125n {vdd}
+ 256.2625n 0 260.3375n 0 260.3875n {vdd} 264.3375n {vdd} 264.3875n 0 268.4625n 0 268.5125n {vdd} 272.4625n {vdd}
+ 272.5125n 0 276.5875n 0 276.6375n {vdd} 280.5875n {vdd} 280.6375n 0 284.7125n 0 284.7625n {vdd} 288.7125n {vdd}
+ 288.7625n 0 292.8375n 0 292.8875n {vdd} 296.8375n {vdd} 296.8875n 0 300.9625n 0 301.0125n {vdd} 304.9625n {vdd}
+ 305.0125n 0 309.0875n 0 309.1375n {vdd} 313.0875n {vdd} 313.1375n 0 316.2375n 0 316.2875n {vdd} 320.2375n {vdd}
+ 320.2875n 0 324.3625n 0 324.4125n {vdd} 328.3625n {vdd} 328.4125n 0 332.4875n 0 332.5375n {vdd} 336.4875n {vdd}
+ 336.5375n 0 340.6125n 0 340.6625n {vdd} 344.6125n {vdd} 344.6625n 0 348.7375n 0 348.7875n {vdd} 352.7375n {vdd}
+ 352.7875n 0 356.8625n 0 356.9125n {vdd} 360.8625n {vdd} 360.9125n 0 364.9875n 0 365.0375n {vdd} 368.9875n {vdd}
+ 369.0375n 0 373.1125n 0 373.1625n {vdd} 377.1125n {vdd} 377.1625n 0 380.2000n 0 380.2500n {vdd} 388.2000n {vdd}
+ 388.2500n 0 396.2000n 0 396.2500n {vdd} 404.2000n {vdd} 404.2500n 0 412.2125n 0 412.2625n {vdd} 416.2125n {vdd}
+ 416.2625n 0 420.3375n 0 420.3875n {vdd} 424.3375n {vdd} 424.3875n 0 428.4625n 0 428.5125n {vdd} 432.4625n {vdd}
+ 432.5125n 0 436.5875n 0 436.6375n {vdd} 440.5875n {vdd} 440.6375n 0 444.7125n 0 444.7625n {vdd} 448.7125n {vdd}
+ 448.7625n 0 452.8375n 0 452.8875n {vdd} 456.8375n {vdd} 456.8875n 0 460.9625n 0 461.0125n {vdd} 464.9625n {vdd}
+ 465.0125n 0 469.0875n 0 469.1375n {vdd} 473.0875n {vdd} 473.1375n 0 476.2375n 0 476.2875n {vdd} 480.2375n {vdd}
+ 480.2875n 0 484.3625n 0 484.4125n {vdd} 488.3625n {vdd} 488.4125n 0 492.4875n 0 492.5375n {vdd} 496.4875n {vdd}
+ 496.5375n 0 500.6125n 0 500.6625n {vdd} 504.6125n {vdd} 504.6625n 0 508.7375n 0 508.7875n {vdd} 512.7375n {vdd}
+ 512.7875n 0 516.8625n 0 516.9125n {vdd} 520.8625n {vdd} 520.9125n 0 524.9875n 0 525.0375n {vdd} 528.9875n {vdd}
+ 529.0375n 0 533.1125n 0 533.1625n {vdd} 537.1125n {vdd} 537.1625n 0 540.2000n 0 540.2500n {vdd} 548.2000n {vdd}
+ 548.2500n 0 556.2000n 0 556.2500n {vdd} 564.2000n {vdd} 564.2500n 0 572.2125n 0 572.2625n {vdd} 576.2125n {vdd}
+ 576.2625n 0 580.3375n 0 580.3875n {vdd} 584.3375n {vdd} 584.3875n 0 588.4625n 0 588.5125n {vdd} 592.4625n {vdd}
+ 592.5125n 0 596.5875n 0 596.6375n {vdd} 600.5875n {vdd} 600.6375n 0 604.7125n 0 604.7625n {vdd} 608.7125n {vdd}
+ 608.7625n 0 612.8375n 0 612.8875n {vdd} 616.8375n {vdd} 616.8875n 0 620.9625n 0 621.0125n {vdd} 624.9625n {vdd}
+ 625.0125n 0 629.0875n 0 629.1375n {vdd} 633.0875n {vdd} 633.1375n 0 636.2375n 0 636.2875n {vdd} 640.2375n {vdd}
+ 640.2875n 0 644.3625n 0 644.4125n {vdd} 648.3625n {vdd} 648.4125n 0 652.4875n 0 652.5375n {vdd} 656.4875n {vdd}
+ 656.5375n 0 660.6125n 0 660.6625n {vdd} 664.6125n {vdd} 664.6625n 0 668.7375n 0 668.7875n {vdd} 672.7375n {vdd}
+ 672.7875n 0 676.8625n 0 676.9125n {vdd} 680.8625n {vdd} 680.9125n 0 684.9875n 0 685.0375n {vdd} 688.9875n {vdd}
+ 689.0375n 0 693.1125n 0 693.1625n {vdd} 697.1125n {vdd} 697.1625n 0 700.2000n 0 700.2500n {vdd} 708.2000n {vdd}
+ 708.2500n 0 716.2000n 0 716.2500n {vdd} 724.2000n {vdd} 724.2500n 0)
vcode2 cs2 0 pwl(
+ 0.0000n 0 28.2000n 0 28.2500n {vdd} 56.2000n {vdd} 56.2500n 0 84.2000n 0 84.2500n {vdd} 112.2000n {vdd}
+ 112.2500n 0 140.2000n 0 140.2500n {vdd} 168.2000n {vdd} 168.2500n 0 196.2000n 0 196.2500n {vdd} 236.2000n {vdd}
+ 236.2500n 0 252.2250n 0 252.2750n {vdd} 256.2250n {vdd} 256.2750n 0 260.3500n 0 260.4000n {vdd} 264.3500n {vdd}
+ 264.4000n 0 268.4750n 0 268.5250n {vdd} 272.4750n {vdd} 272.5250n 0 276.6000n 0 276.6500n {vdd} 280.6000n {vdd}
+ 280.6500n 0 284.7250n 0 284.7750n {vdd} 288.7250n {vdd} 288.7750n 0 292.8500n 0 292.9000n {vdd} 296.8500n {vdd}
+ 296.9000n 0 300.9750n 0 301.0250n {vdd} 304.9750n {vdd} 305.0250n 0 309.1000n 0 309.1500n {vdd} 313.1000n {vdd}
+ 313.1500n 0 316.2250n 0 316.2750n {vdd} 320.2250n {vdd} 320.2750n 0 324.3500n 0 324.4000n {vdd} 328.3500n {vdd}
+ 328.4000n 0 332.4750n 0 332.5250n {vdd} 336.4750n {vdd} 336.5250n 0 340.6000n 0 340.6500n {vdd} 344.6000n {vdd}
+ 344.6500n 0 348.7250n 0 348.7750n {vdd} 352.7250n {vdd} 352.7750n 0 356.8500n 0 356.9000n {vdd} 360.8500n {vdd}
+ 360.9000n 0 364.9750n 0 365.0250n {vdd} 368.9750n {vdd} 369.0250n 0 373.1000n 0 373.1500n {vdd} 377.1000n {vdd}
+ 377.1500n 0 380.2000n 0 380.2500n {vdd} 396.2000n {vdd} 396.2500n 0 412.2250n 0 412.2750n {vdd} 416.2250n {vdd}
+ 416.2750n 0 420.3500n 0 420.4000n {vdd} 424.3500n {vdd} 424.4000n 0 428.4750n 0 428.5250n {vdd} 432.4750n {vdd}
+ 432.5250n 0 436.6000n 0 436.6500n {vdd} 440.6000n {vdd} 440.6500n 0 444.7250n 0 444.7750n {vdd} 448.7250n {vdd}
+ 448.7750n 0 452.8500n 0 452.9000n {vdd} 456.8500n {vdd} 456.9000n 0 460.9750n 0 461.0250n {vdd} 464.9750n {vdd}
+ 465.0250n 0 469.1000n 0 469.1500n {vdd} 473.1000n {vdd} 473.1500n 0 476.2250n 0 476.2750n {vdd} 480.2250n {vdd}
+ 480.2750n 0 484.3500n 0 484.4000n {vdd} 488.3500n {vdd} 488.4000n 0 492.4750n 0 492.5250n {vdd} 496.4750n {vdd}
+ 496.5250n 0 500.6000n 0 500.6500n {vdd} 504.6000n {vdd} 504.6500n 0 508.7250n 0 508.7750n {vdd} 512.7250n {vdd}
+ 512.7750n 0 516.8500n 0 516.9000n {vdd} 520.8500n {vdd} 520.9000n 0 524.9750n 0 525.0250n {vdd} 528.9750n {vdd}
+ 529.0250n 0 533.1000n 0 533.1500n {vdd} 537.1000n {vdd} 537.1500n 0 540.2000n 0 540.2500n {vdd} 556.2000n {vdd}
+ 556.2500n 0 572.2250n 0 572.2750n {vdd} 576.2250n {vdd} 576.2750n 0 580.3500n 0 580.4000n {vdd} 584.3500n {vdd}
+ 584.4000n 0 588.4750n 0 588.5250n {vdd} 592.4750n {vdd} 592.5250n 0 596.6000n 0 596.6500n {vdd} 600.6000n {vdd}
+ 600.6500n 0 604.7250n 0 604.7750n {vdd} 608.7250n {vdd} 608.7750n 0 612.8500n 0 612.9000n {vdd} 616.8500n {vdd}
+ 616.9000n 0 620.9750n 0 621.0250n {vdd} 624.9750n {vdd} 625.0250n 0 629.1000n 0 629.1500n {vdd} 633.1000n {vdd}
+ 633.1500n 0 636.2250n 0 636.2750n {vdd} 640.2250n {vdd} 640.2750n 0 644.3500n 0 644.4000n {vdd} 648.3500n {vdd}
+ 648.4000n 0 652.4750n 0 652.5250n {vdd} 656.4750n {vdd} 656.5250n 0 660.6000n 0 660.6500n {vdd} 664.6000n {vdd}
+ 664.6500n 0 668.7250n 0 668.7750n {vdd} 672.7250n {vdd} 672.7750n 0 676.8500n 0 676.9000n {vdd} 680.8500n {vdd}
+ 680.9000n 0 684.9750n 0 685.0250n {vdd} 688.9750n {vdd} 689.0250n 0 693.1000n 0 693.1500n {vdd} 697.1000n {vdd}
+ 697.1500n 0 700.2000n 0 700.2500n {vdd} 716.2000n {vdd} 716.2500n 0)
vcode3 cs3 0 pwl(
+ 0.0000n 0 56.2000n 0 56.2500n {vdd} 112.2000n {vdd} 112.2500n 0 168.2000n 0 168.2500n {vdd} 252.2375n {vdd}
+ 252.2875n 0 256.2375n 0 256.2875n {vdd} 260.3625n {vdd} 260.4125n 0 264.3625n 0 264.4125n {vdd} 268.4875n {vdd}
+ 268.5375n 0 272.4875n 0 272.5375n {vdd} 276.6125n {vdd} 276.6625n 0 280.6125n 0 280.6625n {vdd} 284.7375n {vdd}
+ 284.7875n 0 288.7375n 0 288.7875n {vdd} 292.8625n {vdd} 292.9125n 0 296.8625n 0 296.9125n {vdd} 300.9875n {vdd}
+ 301.0375n 0 304.9875n 0 305.0375n {vdd} 309.1125n {vdd} 309.1625n 0 313.1125n 0 313.1625n {vdd} 316.2125n {vdd}
+ 316.2625n 0 320.2125n 0 320.2625n {vdd} 324.3375n {vdd} 324.3875n 0 328.3375n 0 328.3875n {vdd} 332.4625n {vdd}
+ 332.5125n 0 336.4625n 0 336.5125n {vdd} 340.5875n {vdd} 340.6375n 0 344.5875n 0 344.6375n {vdd} 348.7125n {vdd}
+ 348.7625n 0 352.7125n 0 352.7625n {vdd} 356.8375n {vdd} 356.8875n 0 360.8375n 0 360.8875n {vdd} 364.9625n {vdd}
+ 365.0125n 0 368.9625n 0 369.0125n {vdd} 373.0875n {vdd} 373.1375n 0 377.0875n 0 377.1375n {vdd} 380.2000n {vdd}
+ 380.2500n 0 412.2375n 0 412.2875n {vdd} 416.2375n {vdd} 416.2875n 0 420.3625n 0 420.4125n {vdd} 424.3625n {vdd}
+ 424.4125n 0 428.4875n 0 428.5375n {vdd} 432.4875n {vdd} 432.5375n 0 436.6125n 0 436.6625n {vdd} 440.6125n {vdd}
+ 440.6625n 0 444.7375n 0 444.7875n {vdd} 448.7375n {vdd} 448.7875n 0 452.8625n 0 452.9125n {vdd} 456.8625n {vdd}
+ 456.9125n 0 460.9875n 0 461.0375n {vdd} 464.9875n {vdd} 465.0375n 0 469.1125n 0 469.1625n {vdd} 473.1125n {vdd}
+ 473.1625n 0 476.2125n 0 476.2625n {vdd} 480.2125n {vdd} 480.2625n 0 484.3375n 0 484.3875n {vdd} 488.3375n {vdd}
+ 488.3875n 0 492.4625n 0 492.5125n {vdd} 496.4625n {vdd} 496.5125n 0 500.5875n 0 500.6375n {vdd} 504.5875n {vdd}
+ 504.6375n 0 508.7125n 0 508.7625n {vdd} 512.7125n {vdd} 512.7625n 0 516.8375n 0 516.8875n {vdd} 520.8375n {vdd}
+ 520.8875n 0 524.9625n 0 525.0125n {vdd} 528.9625n {vdd} 529.0125n 0 533.0875n 0 533.1375n {vdd} 537.0875n {vdd}
+ 537.1375n 0 540.2000n 0 540.2500n {vdd} 572.2375n {vdd} 572.2875n 0 576.2375n 0 576.2875n {vdd} 580.3625n {vdd}
+ 580.4125n 0 584.3625n 0 584.4125n {vdd} 588.4875n {vdd} 588.5375n 0 592.4875n 0 592.5375n {vdd} 596.6125n {vdd}
+ 596.6625n 0 600.6125n 0 600.6625n {vdd} 604.7375n {vdd} 604.7875n 0 608.7375n 0 608.7875n {vdd} 612.8625n {vdd}
+ 612.9125n 0 616.8625n 0 616.9125n {vdd} 620.9875n {vdd} 621.0375n 0 624.9875n 0 625.0375n {vdd} 629.1125n {vdd}
+ 629.1625n 0 633.1125n 0 633.1625n {vdd} 636.2125n {vdd} 636.2625n 0 640.2125n 0 640.2625n {vdd} 644.3375n {vdd}
+ 644.3875n 0 648.3375n 0 648.3875n {vdd} 652.4625n {vdd} 652.5125n 0 656.4625n 0 656.5125n {vdd} 660.5875n {vdd}
+ 660.6375n 0 664.5875n 0 664.6375n {vdd} 668.7125n {vdd} 668.7625n 0 672.7125n 0 672.7625n {vdd} 676.8375n {vdd}
+ 676.8875n 0 680.8375n 0 680.8875n {vdd} 684.9625n {vdd} 685.0125n 0 688.9625n 0 689.0125n {vdd} 693.0875n {vdd}
+ 693.1375n 0 697.0875n 0 697.1375n {vdd} 700.2000n {vdd} 700.2500n 0)
vcode4 cs4 0 pwl(
+ 0.0000n 0 112.2000n 0 112.2500n {vdd} 412.2500n {vdd} 412.3000n 0 416.2500n 0 416.3000n {vdd} 420.3750n {vdd}
+ 420.4250n 0 424.3750n 0 424.4250n {vdd} 428.5000n {vdd} 428.5500n 0 432.5000n 0 432.5500n {vdd} 436.6250n {vdd}
+ 436.6750n 0 440.6250n 0 440.6750n {vdd} 444.7500n {vdd} 444.8000n 0 448.7500n 0 448.8000n {vdd} 452.8750n {vdd}
+ 452.9250n 0 456.8750n 0 456.9250n {vdd} 461.0000n {vdd} 461.0500n 0 465.0000n 0 465.0500n {vdd} 469.1250n {vdd}
+ 469.1750n 0 473.1250n 0 473.1750n {vdd} 476.2000n {vdd} 476.2500n 0 480.2000n 0 480.2500n {vdd} 484.3250n {vdd}
+ 484.3750n 0 488.3250n 0 488.3750n {vdd} 492.4500n {vdd} 492.5000n 0 496.4500n 0 496.5000n {vdd} 500.5750n {vdd}
+ 500.6250n 0 504.5750n 0 504.6250n {vdd} 508.7000n {vdd} 508.7500n 0 512.7000n 0 512.7500n {vdd} 516.8250n {vdd}
+ 516.8750n 0 520.8250n 0 520.8750n {vdd} 524.9500n {vdd} 525.0000n 0 528.9500n 0 529.0000n {vdd} 533.0750n {vdd}
+ 533.1250n 0 537.0750n 0 537.1250n {vdd} 540.2000n {vdd} 540.2500n 0)
rcode0 cs0 code0 50
rcode1 cs1 code1 50
rcode2 cs2 code2 50
rcode3 cs3 code3 50
rcode4 cs4 code4 50

xdut ckin code4 code3 code2 code1 code0 clk clkb vdd 0 dly

* slicer and divider gates (15 fF) and 100 um of wire on each output
xlan la clk 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlap la clk vb vb sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xlbn lb clkb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbp lb clkb vb vb sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
cwa clk 0 20f
cwb clkb 0 20f

.control
tran 10p 858.5n
let vth = v(vdd)[0] / 2

* code sweep, one code every 7 ns
let nok = 0
let delay = vector(32)
meas tran tfirst_in when v(ckin)=$&vth rise=1
meas tran tfirst_out when v(clk)=$&vth rise=1 td=$&tfirst_in
let dfirst = tfirst_out - tfirst_in
let k = 0
let turns = 0
let last = 0
while k lt 32
  let tw = 7e-9 * k + 5.5e-9
  let tin = 0
  let tout = 0
  meas tran tin when v(ckin)=$&vth rise=1 td=$&tw
  meas tran tout when v(clk)=$&vth rise=1 td=$&tin
  if tin gt tw
    if tout gt tin
      let phase = tout - tin
      if k = 0
        let turns = floor((dfirst - phase) / 1e-9 + 0.5)
      else
        let turns = floor((last - phase) / 1e-9 + 0.5)
      end
      let delay[k] = phase + turns * 1e-9
      let last = delay[k]
      let nok = nok + 1
    end
  end
  let k = k + 1
end

let step = vector(31)
let k = 0
while k lt 31
  let step[k] = delay[k + 1] - delay[k]
  let k = k + 1
end
let range = delay[31] - delay[0]

* duty, skew and power at code 16
let tw = 7e-9 * 16 + 5.5e-9
let good = 0
let trise = 0
let tfall = 0
let tbfall = 0
let tbrise = 0
meas tran trise when v(clk)=$&vth rise=1 td=$&tw
meas tran tfall when v(clk)=$&vth fall=1 td=$&trise
let tb = trise - 0.3e-9
meas tran tbfall when v(clkb)=$&vth fall=1 td=$&tb
let tb = tfall - 0.3e-9
meas tran tbrise when v(clkb)=$&vth rise=1 td=$&tb
let duty = tfall - trise - 500e-12
let skew1 = tbfall - trise
let skew2 = tbrise - tfall
let skew = skew1
if abs(skew2) gt abs(skew1)
  let skew = skew2
end
let p0 = 7e-9 * 16 + 2e-9
let p1 = 7e-9 * 17
meas tran isup avg i(vsup) from=$&p0 to=$&p1
let power = -isup * v(vdd)[0]

* shortest and longest clk pulse over the stepping run
let t = 224e-9
let tprev = 0
let wmin = 1
let wmax = 0
let npulse = 0
while t lt 857e-9
  let tc = 0
  meas tran tc when v(clk)=$&vth cross=1 td=$&t
  if tc le t
    let t = 1
    let npulse = 0
  else
    if tprev gt 0
      let wmin = min(wmin, tc - tprev)
      let wmax = max(wmax, tc - tprev)
      let npulse = npulse + 1
    end
    let tprev = tc
    let t = tc + 1e-12
  end
end

* print only figures whose measures held
if nok = 32
  let range_ui = range / 500e-12
  let step_max_ps = vecmax(step) * 1e12
  let step_min_ps = vecmin(step) * 1e12
  let lsb_ps = range / 31 * 1e12
  let delay0_ps = delay[0] * 1e12
  echo "range_ui = $&range_ui"
  echo "step_max_ps = $&step_max_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "lsb_ps = $&lsb_ps"
  echo "delay0_ps = $&delay0_ps"
end
echo "codes = $&nok"
let edges = (trise gt tw) * (tfall gt trise) * (tbfall gt 0) * (tbrise gt 0)
if edges gt 0
  let duty_error_ps = duty * 1e12
  let skew_ps = skew * 1e12
  let power_mw = power * 1e3
  echo "duty_error_ps = $&duty_error_ps"
  echo "skew_ps = $&skew_ps"
  echo "power_mw = $&power_mw"
end
if npulse gt 100
  let min_pulse_ps = wmin * 1e12
  let max_pulse_ps = wmax * 1e12
  echo "min_pulse_ps = $&min_pulse_ps"
  echo "max_pulse_ps = $&max_pulse_ps"
end
.endc
.end
