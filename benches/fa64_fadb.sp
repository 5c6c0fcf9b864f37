fa64_fadb: ember_fadb_1 over every input transition after every input state
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 24n 0 24.1n {vdd} 26n {vdd} 26.1n 0 30n 0
+ 30.1n {vdd} 32n {vdd} 32.1n 0 36n 0 36.1n {vdd} 38n {vdd}
+ 38.1n 0 42n 0 42.1n {vdd} 44n {vdd} 44.1n 0 66n 0
+ 66.1n {vdd} 68n {vdd} 68.1n 0 72n 0 72.1n {vdd} 74n {vdd}
+ 74.1n 0 78n 0 78.1n {vdd} 80n {vdd} 80.1n 0 84n 0
+ 84.1n {vdd} 86n {vdd} 86.1n 0 108n 0 108.1n {vdd} 110n {vdd}
+ 110.1n 0 114n 0 114.1n {vdd} 116n {vdd} 116.1n 0 120n 0
+ 120.1n {vdd} 122n {vdd} 122.1n 0 126n 0 126.1n {vdd} 128n {vdd}
+ 128.1n 0 150n 0 150.1n {vdd} 152n {vdd} 152.1n 0 156n 0
+ 156.1n {vdd} 158n {vdd} 158.1n 0 162n 0 162.1n {vdd} 164n {vdd}
+ 164.1n 0 168n 0 168.1n {vdd} 170n {vdd} 170.1n 0 172n 0
+ 172.1n {vdd} 174n {vdd} 174.1n 0 178n 0 178.1n {vdd} 180n {vdd}
+ 180.1n 0 184n 0 184.1n {vdd} 186n {vdd} 186.1n 0 190n 0
+ 190.1n {vdd} 194n {vdd} 194.1n 0 196n 0 196.1n {vdd} 200n {vdd}
+ 200.1n 0 202n 0 202.1n {vdd} 206n {vdd} 206.1n 0 208n 0
+ 208.1n {vdd} 212n {vdd} 212.1n 0 214n 0 214.1n {vdd} 216n {vdd}
+ 216.1n 0 220n 0 220.1n {vdd} 222n {vdd} 222.1n 0 226n 0
+ 226.1n {vdd} 228n {vdd} 228.1n 0 232n 0 232.1n {vdd} 236n {vdd}
+ 236.1n 0 238n 0 238.1n {vdd} 242n {vdd} 242.1n 0 244n 0
+ 244.1n {vdd} 248n {vdd} 248.1n 0 250n 0 250.1n {vdd} 254n {vdd}
+ 254.1n 0 256n 0 256.1n {vdd} 258n {vdd} 258.1n 0 262n 0
+ 262.1n {vdd} 264n {vdd} 264.1n 0 268n 0 268.1n {vdd} 270n {vdd}
+ 270.1n 0 274n 0 274.1n {vdd} 278n {vdd} 278.1n 0 280n 0
+ 280.1n {vdd} 284n {vdd} 284.1n 0 286n 0 286.1n {vdd} 290n {vdd}
+ 290.1n 0 292n 0 292.1n {vdd} 296n {vdd} 296.1n 0 298n 0
+ 298.1n {vdd} 300n {vdd} 300.1n 0 304n 0 304.1n {vdd} 306n {vdd}
+ 306.1n 0 310n 0 310.1n {vdd} 312n {vdd} 312.1n 0 316n 0
+ 316.1n {vdd} 320n {vdd} 320.1n 0 322n 0 322.1n {vdd} 326n {vdd}
+ 326.1n 0 328n 0 328.1n {vdd} 332n {vdd} 332.1n 0 334n 0
+ 334.1n {vdd} 338n {vdd} 338.1n 0 356n 0 356.1n {vdd} 358n {vdd}
+ 358.1n 0 362n 0 362.1n {vdd} 364n {vdd} 364.1n 0 368n 0
+ 368.1n {vdd} 370n {vdd} 370.1n 0 374n 0 374.1n {vdd} 376n {vdd}
+ 376.1n 0 392n 0 392.1n {vdd} 394n {vdd} 394.1n 0 398n 0
+ 398.1n {vdd} 400n {vdd} 400.1n 0 404n 0 404.1n {vdd} 406n {vdd}
+ 406.1n 0 410n 0 410.1n {vdd} 412n {vdd} 412.1n 0 428n 0
+ 428.1n {vdd} 430n {vdd} 430.1n 0 434n 0 434.1n {vdd} 436n {vdd}
+ 436.1n 0 440n 0 440.1n {vdd} 442n {vdd} 442.1n 0 446n 0
+ 446.1n {vdd} 448n {vdd} 448.1n 0 450n 0 450.1n {vdd} 452n {vdd}
+ 452.1n 0 456n 0 456.1n {vdd} 458n {vdd} 458.1n 0 462n 0
+ 462.1n {vdd} 466n {vdd} 466.1n 0 468n 0 468.1n {vdd} 472n {vdd}
+ 472.1n 0 474n 0 474.1n {vdd} 478n {vdd} 478.1n 0 480n 0
+ 480.1n {vdd} 484n {vdd} 484.1n 0 486n 0 486.1n {vdd} 488n {vdd}
+ 488.1n 0 492n 0 492.1n {vdd} 494n {vdd} 494.1n 0 498n 0
+ 498.1n {vdd} 502n {vdd} 502.1n 0 504n 0 504.1n {vdd} 508n {vdd}
+ 508.1n 0 510n 0 510.1n {vdd} 514n {vdd} 514.1n 0 516n 0
+ 516.1n {vdd} 520n {vdd} 520.1n 0 522n 0 522.1n {vdd} 524n {vdd}
+ 524.1n 0 528n 0 528.1n {vdd} 530n {vdd} 530.1n 0 534n 0
+ 534.1n {vdd} 538n {vdd} 538.1n 0 540n 0 540.1n {vdd} 544n {vdd}
+ 544.1n 0 546n 0 546.1n {vdd} 550n {vdd} 550.1n 0 552n 0
+ 552.1n {vdd} 556n {vdd} 556.1n 0 558n 0 558.1n {vdd} 560n {vdd}
+ 560.1n 0 564n 0 564.1n {vdd} 566n {vdd} 566.1n 0 570n 0
+ 570.1n {vdd} 574n {vdd} 574.1n 0 576n 0 576.1n {vdd} 580n {vdd}
+ 580.1n 0 582n 0 582.1n {vdd} 586n {vdd} 586.1n 0 588n 0
+ 588.1n {vdd} 592n {vdd} 592.1n 0 604n 0 604.1n {vdd} 606n {vdd}
+ 606.1n 0 610n 0 610.1n {vdd} 612n {vdd} 612.1n 0 616n 0
+ 616.1n {vdd} 618n {vdd} 618.1n 0 622n 0 622.1n {vdd} 624n {vdd}
+ 624.1n 0 634n 0 634.1n {vdd} 636n {vdd} 636.1n 0 640n 0
+ 640.1n {vdd} 642n {vdd} 642.1n 0 646n 0 646.1n {vdd} 648n {vdd}
+ 648.1n 0 652n 0 652.1n {vdd} 654n {vdd} 654.1n 0 656n 0
+ 656.1n {vdd} 658n {vdd} 658.1n 0 662n 0 662.1n {vdd} 666n {vdd}
+ 666.1n 0 668n 0 668.1n {vdd} 672n {vdd} 672.1n 0 674n 0
+ 674.1n {vdd} 678n {vdd} 678.1n 0 680n 0 680.1n {vdd} 684n {vdd}
+ 684.1n 0 686n 0 686.1n {vdd} 688n {vdd} 688.1n 0 692n 0
+ 692.1n {vdd} 696n {vdd} 696.1n 0 698n 0 698.1n {vdd} 702n {vdd}
+ 702.1n 0 704n 0 704.1n {vdd} 708n {vdd} 708.1n 0 710n 0
+ 710.1n {vdd} 714n {vdd} 714.1n 0 716n 0 716.1n {vdd} 718n {vdd}
+ 718.1n 0 722n 0 722.1n {vdd} 726n {vdd} 726.1n 0 728n 0
+ 728.1n {vdd} 732n {vdd} 732.1n 0 734n 0 734.1n {vdd} 738n {vdd}
+ 738.1n 0 740n 0 740.1n {vdd} 744n {vdd} 744.1n 0 746n 0
+ 746.1n {vdd} 748n {vdd} 748.1n 0 752n 0 752.1n {vdd} 756n {vdd}
+ 756.1n 0 758n 0 758.1n {vdd} 762n {vdd} 762.1n 0 764n 0
+ 764.1n {vdd} 768n {vdd} 768.1n 0 770n 0 770.1n {vdd} 774n {vdd}
+ 774.1n 0 780n 0 780.1n {vdd} 782n {vdd} 782.1n 0 786n 0
+ 786.1n {vdd} 788n {vdd} 788.1n 0 792n 0 792.1n {vdd} 794n {vdd}
+ 794.1n 0 798n 0 798.1n {vdd} 800n {vdd} 800.1n 0 802n 0
+ 802.1n {vdd} 806n {vdd} 806.1n 0 808n 0 808.1n {vdd} 812n {vdd}
+ 812.1n 0 814n 0 814.1n {vdd} 818n {vdd} 818.1n 0 820n 0
+ 820.1n {vdd} 824n {vdd} 824.1n 0 826n 0 826.1n {vdd} 830n {vdd}
+ 830.1n 0 832n 0 832.1n {vdd} 836n {vdd} 836.1n 0 838n 0
+ 838.1n {vdd} 842n {vdd} 842.1n 0 844n 0 844.1n {vdd} 848n {vdd}
+ 848.1n 0 850n 0 850.1n {vdd} 854n {vdd} 854.1n 0 856n 0
+ 856.1n {vdd} 860n {vdd} 860.1n 0 862n 0 862.1n {vdd} 866n {vdd}
+ 866.1n 0 868n 0 868.1n {vdd} 872n {vdd} 872.1n 0 874n 0
+ 874.1n {vdd} 878n {vdd} 878.1n 0 880n 0 880.1n {vdd} 884n {vdd}
+ 884.1n 0 886n 0 886.1n {vdd} 890n {vdd} 890.1n 0 892n 0
+ 892.1n {vdd} 1024n {vdd} 1024.1n 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0n 0 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0 18n 0
+ 18.1n {vdd} 20n {vdd} 20.1n 0 36n 0 36.1n {vdd} 38n {vdd}
+ 38.1n 0 42n 0 42.1n {vdd} 44n {vdd} 44.1n 0 54n 0
+ 54.1n {vdd} 56n {vdd} 56.1n 0 60n 0 60.1n {vdd} 62n {vdd}
+ 62.1n 0 78n 0 78.1n {vdd} 80n {vdd} 80.1n 0 84n 0
+ 84.1n {vdd} 86n {vdd} 86.1n 0 88n 0 88.1n {vdd} 90n {vdd}
+ 90.1n 0 94n 0 94.1n {vdd} 98n {vdd} 98.1n 0 100n 0
+ 100.1n {vdd} 104n {vdd} 104.1n 0 106n 0 106.1n {vdd} 108n {vdd}
+ 108.1n 0 112n 0 112.1n {vdd} 114n {vdd} 114.1n 0 118n 0
+ 118.1n {vdd} 122n {vdd} 122.1n 0 124n 0 124.1n {vdd} 128n {vdd}
+ 128.1n 0 130n 0 130.1n {vdd} 132n {vdd} 132.1n 0 136n 0
+ 136.1n {vdd} 140n {vdd} 140.1n 0 142n 0 142.1n {vdd} 146n {vdd}
+ 146.1n 0 148n 0 148.1n {vdd} 150n {vdd} 150.1n 0 154n 0
+ 154.1n {vdd} 156n {vdd} 156.1n 0 160n 0 160.1n {vdd} 164n {vdd}
+ 164.1n 0 166n 0 166.1n {vdd} 170n {vdd} 170.1n 0 180n 0
+ 180.1n {vdd} 182n {vdd} 182.1n 0 186n 0 186.1n {vdd} 188n {vdd}
+ 188.1n 0 204n 0 204.1n {vdd} 206n {vdd} 206.1n 0 210n 0
+ 210.1n {vdd} 212n {vdd} 212.1n 0 222n 0 222.1n {vdd} 224n {vdd}
+ 224.1n 0 228n 0 228.1n {vdd} 230n {vdd} 230.1n 0 246n 0
+ 246.1n {vdd} 248n {vdd} 248.1n 0 252n 0 252.1n {vdd} 254n {vdd}
+ 254.1n 0 256n 0 256.1n {vdd} 258n {vdd} 258.1n 0 262n 0
+ 262.1n {vdd} 266n {vdd} 266.1n 0 268n 0 268.1n {vdd} 272n {vdd}
+ 272.1n 0 274n 0 274.1n {vdd} 276n {vdd} 276.1n 0 280n 0
+ 280.1n {vdd} 282n {vdd} 282.1n 0 286n 0 286.1n {vdd} 290n {vdd}
+ 290.1n 0 292n 0 292.1n {vdd} 296n {vdd} 296.1n 0 298n 0
+ 298.1n {vdd} 300n {vdd} 300.1n 0 304n 0 304.1n {vdd} 308n {vdd}
+ 308.1n 0 310n 0 310.1n {vdd} 314n {vdd} 314.1n 0 316n 0
+ 316.1n {vdd} 318n {vdd} 318.1n 0 322n 0 322.1n {vdd} 324n {vdd}
+ 324.1n 0 328n 0 328.1n {vdd} 332n {vdd} 332.1n 0 334n 0
+ 334.1n {vdd} 338n {vdd} 338.1n 0 344n 0 344.1n {vdd} 346n {vdd}
+ 346.1n 0 350n 0 350.1n {vdd} 352n {vdd} 352.1n 0 368n 0
+ 368.1n {vdd} 370n {vdd} 370.1n 0 374n 0 374.1n {vdd} 376n {vdd}
+ 376.1n 0 378n 0 378.1n {vdd} 382n {vdd} 382.1n 0 384n 0
+ 384.1n {vdd} 388n {vdd} 388.1n 0 390n 0 390.1n {vdd} 392n {vdd}
+ 392.1n 0 396n 0 396.1n {vdd} 398n {vdd} 398.1n 0 402n 0
+ 402.1n {vdd} 406n {vdd} 406.1n 0 408n 0 408.1n {vdd} 412n {vdd}
+ 412.1n 0 414n 0 414.1n {vdd} 418n {vdd} 418.1n 0 420n 0
+ 420.1n {vdd} 424n {vdd} 424.1n 0 426n 0 426.1n {vdd} 428n {vdd}
+ 428.1n 0 432n 0 432.1n {vdd} 434n {vdd} 434.1n 0 438n 0
+ 438.1n {vdd} 442n {vdd} 442.1n 0 444n 0 444.1n {vdd} 448n {vdd}
+ 448.1n 0 452n 0 452.1n {vdd} 454n {vdd} 454.1n 0 458n 0
+ 458.1n {vdd} 460n {vdd} 460.1n 0 476n 0 476.1n {vdd} 478n {vdd}
+ 478.1n 0 482n 0 482.1n {vdd} 484n {vdd} 484.1n 0 488n 0
+ 488.1n {vdd} 490n {vdd} 490.1n 0 494n 0 494.1n {vdd} 496n {vdd}
+ 496.1n 0 512n 0 512.1n {vdd} 514n {vdd} 514.1n 0 518n 0
+ 518.1n {vdd} 520n {vdd} 520.1n 0 522n 0 522.1n {vdd} 526n {vdd}
+ 526.1n 0 528n 0 528.1n {vdd} 532n {vdd} 532.1n 0 534n 0
+ 534.1n {vdd} 536n {vdd} 536.1n 0 540n 0 540.1n {vdd} 542n {vdd}
+ 542.1n 0 546n 0 546.1n {vdd} 550n {vdd} 550.1n 0 552n 0
+ 552.1n {vdd} 556n {vdd} 556.1n 0 558n 0 558.1n {vdd} 562n {vdd}
+ 562.1n 0 564n 0 564.1n {vdd} 568n {vdd} 568.1n 0 570n 0
+ 570.1n {vdd} 572n {vdd} 572.1n 0 576n 0 576.1n {vdd} 578n {vdd}
+ 578.1n 0 582n 0 582.1n {vdd} 586n {vdd} 586.1n 0 588n 0
+ 588.1n {vdd} 604n {vdd} 604.1n 0 606n 0 606.1n {vdd} 610n {vdd}
+ 610.1n 0 612n 0 612.1n {vdd} 634n {vdd} 634.1n 0 636n 0
+ 636.1n {vdd} 640n {vdd} 640.1n 0 642n 0 642.1n {vdd} 656n {vdd}
+ 656.1n 0 658n 0 658.1n {vdd} 662n {vdd} 662.1n 0 666n 0
+ 666.1n {vdd} 668n {vdd} 668.1n 0 672n 0 672.1n {vdd} 674n {vdd}
+ 674.1n 0 676n 0 676.1n {vdd} 680n {vdd} 680.1n 0 682n 0
+ 682.1n {vdd} 686n {vdd} 686.1n 0 688n 0 688.1n {vdd} 692n {vdd}
+ 692.1n 0 696n 0 696.1n {vdd} 698n {vdd} 698.1n 0 702n 0
+ 702.1n {vdd} 704n {vdd} 704.1n 0 706n 0 706.1n {vdd} 710n {vdd}
+ 710.1n 0 712n 0 712.1n {vdd} 724n {vdd} 724.1n 0 726n 0
+ 726.1n {vdd} 730n {vdd} 730.1n 0 732n 0 732.1n {vdd} 754n {vdd}
+ 754.1n 0 756n 0 756.1n {vdd} 760n {vdd} 760.1n 0 762n 0
+ 762.1n {vdd} 780n {vdd} 780.1n 0 782n 0 782.1n {vdd} 786n {vdd}
+ 786.1n 0 788n 0 788.1n {vdd} 802n {vdd} 802.1n 0 806n 0
+ 806.1n {vdd} 808n {vdd} 808.1n 0 812n 0 812.1n {vdd} 814n {vdd}
+ 814.1n 0 816n 0 816.1n {vdd} 820n {vdd} 820.1n 0 822n 0
+ 822.1n {vdd} 826n {vdd} 826.1n 0 830n 0 830.1n {vdd} 832n {vdd}
+ 832.1n 0 836n 0 836.1n {vdd} 838n {vdd} 838.1n 0 840n 0
+ 840.1n {vdd} 844n {vdd} 844.1n 0 846n 0 846.1n {vdd} 852n {vdd}
+ 852.1n 0 854n 0 854.1n {vdd} 858n {vdd} 858.1n 0 860n 0
+ 860.1n {vdd} 876n {vdd} 876.1n 0 878n 0 878.1n {vdd} 882n {vdd}
+ 882.1n 0 884n 0 884.1n {vdd} 896n {vdd} 896.1n 0 908n 0
+ 908.1n {vdd} 910n {vdd} 910.1n 0 914n 0 914.1n {vdd} 916n {vdd}
+ 916.1n 0 926n 0 926.1n {vdd} 928n {vdd} 928.1n 0 932n 0
+ 932.1n {vdd} 934n {vdd} 934.1n 0 936n 0 936.1n {vdd} 938n {vdd}
+ 938.1n 0 942n 0 942.1n {vdd} 946n {vdd} 946.1n 0 948n 0
+ 948.1n {vdd} 952n {vdd} 952.1n 0 954n 0 954.1n {vdd} 956n {vdd}
+ 956.1n 0 960n 0 960.1n {vdd} 964n {vdd} 964.1n 0 966n 0
+ 966.1n {vdd} 970n {vdd} 970.1n 0 976n 0 976.1n {vdd} 978n {vdd}
+ 978.1n 0 982n 0 982.1n {vdd} 984n {vdd} 984.1n 0 986n 0
+ 986.1n {vdd} 990n {vdd} 990.1n 0 992n 0 992.1n {vdd} 996n {vdd}
+ 996.1n 0 998n 0 998.1n {vdd} 1002n {vdd} 1002.1n 0 1004n 0
+ 1004.1n {vdd} 1024n {vdd} 1024.1n 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 18n 0
+ 18.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 32n {vdd}
+ 32.1n 0 42n 0 42.1n {vdd} 44n {vdd} 44.1n 0 46n 0
+ 46.1n {vdd} 50n {vdd} 50.1n 0 52n 0 52.1n {vdd} 54n {vdd}
+ 54.1n 0 58n 0 58.1n {vdd} 62n {vdd} 62.1n 0 64n 0
+ 64.1n {vdd} 66n {vdd} 66.1n 0 70n 0 70.1n {vdd} 74n {vdd}
+ 74.1n 0 76n 0 76.1n {vdd} 78n {vdd} 78.1n 0 82n 0
+ 82.1n {vdd} 86n {vdd} 86.1n 0 90n 0 90.1n {vdd} 92n {vdd}
+ 92.1n 0 102n 0 102.1n {vdd} 104n {vdd} 104.1n 0 114n 0
+ 114.1n {vdd} 116n {vdd} 116.1n 0 126n 0 126.1n {vdd} 128n {vdd}
+ 128.1n 0 130n 0 130.1n {vdd} 134n {vdd} 134.1n 0 136n 0
+ 136.1n {vdd} 138n {vdd} 138.1n 0 142n 0 142.1n {vdd} 146n {vdd}
+ 146.1n 0 148n 0 148.1n {vdd} 150n {vdd} 150.1n 0 154n 0
+ 154.1n {vdd} 158n {vdd} 158.1n 0 160n 0 160.1n {vdd} 162n {vdd}
+ 162.1n 0 166n 0 166.1n {vdd} 170n {vdd} 170.1n 0 174n 0
+ 174.1n {vdd} 176n {vdd} 176.1n 0 186n 0 186.1n {vdd} 188n {vdd}
+ 188.1n 0 198n 0 198.1n {vdd} 200n {vdd} 200.1n 0 210n 0
+ 210.1n {vdd} 212n {vdd} 212.1n 0 214n 0 214.1n {vdd} 218n {vdd}
+ 218.1n 0 220n 0 220.1n {vdd} 222n {vdd} 222.1n 0 226n 0
+ 226.1n {vdd} 230n {vdd} 230.1n 0 232n 0 232.1n {vdd} 234n {vdd}
+ 234.1n 0 238n 0 238.1n {vdd} 242n {vdd} 242.1n 0 244n 0
+ 244.1n {vdd} 246n {vdd} 246.1n 0 250n 0 250.1n {vdd} 254n {vdd}
+ 254.1n 0 258n 0 258.1n {vdd} 260n {vdd} 260.1n 0 270n 0
+ 270.1n {vdd} 272n {vdd} 272.1n 0 282n 0 282.1n {vdd} 284n {vdd}
+ 284.1n 0 294n 0 294.1n {vdd} 296n {vdd} 296.1n 0 298n 0
+ 298.1n {vdd} 302n {vdd} 302.1n 0 304n 0 304.1n {vdd} 306n {vdd}
+ 306.1n 0 310n 0 310.1n {vdd} 314n {vdd} 314.1n 0 316n 0
+ 316.1n {vdd} 318n {vdd} 318.1n 0 322n 0 322.1n {vdd} 326n {vdd}
+ 326.1n 0 328n 0 328.1n {vdd} 330n {vdd} 330.1n 0 334n 0
+ 334.1n {vdd} 344n {vdd} 344.1n 0 346n 0 346.1n {vdd} 356n {vdd}
+ 356.1n 0 358n 0 358.1n {vdd} 368n {vdd} 368.1n 0 370n 0
+ 370.1n {vdd} 378n {vdd} 378.1n 0 382n 0 382.1n {vdd} 384n {vdd}
+ 384.1n 0 386n 0 386.1n {vdd} 390n {vdd} 390.1n 0 394n 0
+ 394.1n {vdd} 396n {vdd} 396.1n 0 398n 0 398.1n {vdd} 402n {vdd}
+ 402.1n 0 406n 0 406.1n {vdd} 408n {vdd} 408.1n 0 410n 0
+ 410.1n {vdd} 416n {vdd} 416.1n 0 418n 0 418.1n {vdd} 428n {vdd}
+ 428.1n 0 430n 0 430.1n {vdd} 440n {vdd} 440.1n 0 442n 0
+ 442.1n {vdd} 450n {vdd} 450.1n 0 454n 0 454.1n {vdd} 456n {vdd}
+ 456.1n 0 458n 0 458.1n {vdd} 462n {vdd} 462.1n 0 466n 0
+ 466.1n {vdd} 468n {vdd} 468.1n 0 470n 0 470.1n {vdd} 474n {vdd}
+ 474.1n 0 478n 0 478.1n {vdd} 480n {vdd} 480.1n 0 482n 0
+ 482.1n {vdd} 488n {vdd} 488.1n 0 490n 0 490.1n {vdd} 500n {vdd}
+ 500.1n 0 502n 0 502.1n {vdd} 512n {vdd} 512.1n 0 514n 0
+ 514.1n {vdd} 522n {vdd} 522.1n 0 526n 0 526.1n {vdd} 528n {vdd}
+ 528.1n 0 530n 0 530.1n {vdd} 534n {vdd} 534.1n 0 538n 0
+ 538.1n {vdd} 540n {vdd} 540.1n 0 542n 0 542.1n {vdd} 546n {vdd}
+ 546.1n 0 550n 0 550.1n {vdd} 552n {vdd} 552.1n 0 554n 0
+ 554.1n {vdd} 560n {vdd} 560.1n 0 562n 0 562.1n {vdd} 572n {vdd}
+ 572.1n 0 574n 0 574.1n {vdd} 584n {vdd} 584.1n 0 586n 0
+ 586.1n {vdd} 592n {vdd} 592.1n 0 598n 0 598.1n {vdd} 600n {vdd}
+ 600.1n 0 610n 0 610.1n {vdd} 612n {vdd} 612.1n 0 622n 0
+ 622.1n {vdd} 624n {vdd} 624.1n 0 626n 0 626.1n {vdd} 630n {vdd}
+ 630.1n 0 632n 0 632.1n {vdd} 634n {vdd} 634.1n 0 638n 0
+ 638.1n {vdd} 642n {vdd} 642.1n 0 644n 0 644.1n {vdd} 646n {vdd}
+ 646.1n 0 650n 0 650.1n {vdd} 654n {vdd} 654.1n 0 658n 0
+ 658.1n {vdd} 660n {vdd} 660.1n 0 670n 0 670.1n {vdd} 672n {vdd}
+ 672.1n 0 682n 0 682.1n {vdd} 684n {vdd} 684.1n 0 686n 0
+ 686.1n {vdd} 690n {vdd} 690.1n 0 692n 0 692.1n {vdd} 694n {vdd}
+ 694.1n 0 698n 0 698.1n {vdd} 702n {vdd} 702.1n 0 704n 0
+ 704.1n {vdd} 706n {vdd} 706.1n 0 710n 0 710.1n {vdd} 714n {vdd}
+ 714.1n 0 718n 0 718.1n {vdd} 720n {vdd} 720.1n 0 730n 0
+ 730.1n {vdd} 732n {vdd} 732.1n 0 742n 0 742.1n {vdd} 744n {vdd}
+ 744.1n 0 746n 0 746.1n {vdd} 750n {vdd} 750.1n 0 752n 0
+ 752.1n {vdd} 754n {vdd} 754.1n 0 758n 0 758.1n {vdd} 762n {vdd}
+ 762.1n 0 764n 0 764.1n {vdd} 766n {vdd} 766.1n 0 770n 0
+ 770.1n {vdd} 780n {vdd} 780.1n 0 782n 0 782.1n {vdd} 792n {vdd}
+ 792.1n 0 794n 0 794.1n {vdd} 802n {vdd} 802.1n 0 806n 0
+ 806.1n {vdd} 808n {vdd} 808.1n 0 810n 0 810.1n {vdd} 814n {vdd}
+ 814.1n 0 818n 0 818.1n {vdd} 820n {vdd} 820.1n 0 822n 0
+ 822.1n {vdd} 828n {vdd} 828.1n 0 830n 0 830.1n {vdd} 840n {vdd}
+ 840.1n 0 842n 0 842.1n {vdd} 850n {vdd} 850.1n 0 854n 0
+ 854.1n {vdd} 856n {vdd} 856.1n 0 858n 0 858.1n {vdd} 862n {vdd}
+ 862.1n 0 866n 0 866.1n {vdd} 868n {vdd} 868.1n 0 870n 0
+ 870.1n {vdd} 876n {vdd} 876.1n 0 878n 0 878.1n {vdd} 888n {vdd}
+ 888.1n 0 890n 0 890.1n {vdd} 896n {vdd} 896.1n 0 902n 0
+ 902.1n {vdd} 904n {vdd} 904.1n 0 914n 0 914.1n {vdd} 916n {vdd}
+ 916.1n 0 918n 0 918.1n {vdd} 922n {vdd} 922.1n 0 924n 0
+ 924.1n {vdd} 926n {vdd} 926.1n 0 930n 0 930.1n {vdd} 934n {vdd}
+ 934.1n 0 938n 0 938.1n {vdd} 940n {vdd} 940.1n 0 950n 0
+ 950.1n {vdd} 952n {vdd} 952.1n 0 954n 0 954.1n {vdd} 958n {vdd}
+ 958.1n 0 960n 0 960.1n {vdd} 962n {vdd} 962.1n 0 966n 0
+ 966.1n {vdd} 976n {vdd} 976.1n 0 978n 0 978.1n {vdd} 986n {vdd}
+ 986.1n 0 990n 0 990.1n {vdd} 992n {vdd} 992.1n 0 994n 0
+ 994.1n {vdd} 1000n {vdd} 1000.1n 0 1002n 0 1002.1n {vdd} 1008n {vdd}
+ 1008.1n 0 1014n 0 1014.1n {vdd} 1016n {vdd} 1016.1n 0 1018n 0
+ 1018.1n {vdd} 1024n {vdd} 1024.1n 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* adder and its loads
xdut a b ci s co vdut 0 ember_fadb_1
xload_s s 0 latch_q_s vbench 0 ember_latp_1
cwire_s s 0 2f
xload_co co 0 latch_q_co vbench 0 ember_latp_1
cwire_co co 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
tran 5p 1028n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
echo "pattern done"
.endc
.end
