fa64_famir: ember_famir_1 over every input transition after every input state
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: driver and reference driver
vsource_a source_a 0 pwl(0p 0 24000p 0 24100p {vdd} 26000p {vdd} 26100p 0 30000p 0
+ 30100p {vdd} 32000p {vdd} 32100p 0 36000p 0 36100p {vdd} 38000p {vdd}
+ 38100p 0 42000p 0 42100p {vdd} 44000p {vdd} 44100p 0 66000p 0
+ 66100p {vdd} 68000p {vdd} 68100p 0 72000p 0 72100p {vdd} 74000p {vdd}
+ 74100p 0 78000p 0 78100p {vdd} 80000p {vdd} 80100p 0 84000p 0
+ 84100p {vdd} 86000p {vdd} 86100p 0 108000p 0 108100p {vdd} 110000p {vdd}
+ 110100p 0 114000p 0 114100p {vdd} 116000p {vdd} 116100p 0 120000p 0
+ 120100p {vdd} 122000p {vdd} 122100p 0 126000p 0 126100p {vdd} 128000p {vdd}
+ 128100p 0 150000p 0 150100p {vdd} 152000p {vdd} 152100p 0 156000p 0
+ 156100p {vdd} 158000p {vdd} 158100p 0 162000p 0 162100p {vdd} 164000p {vdd}
+ 164100p 0 168000p 0 168100p {vdd} 170000p {vdd} 170100p 0 172000p 0
+ 172100p {vdd} 174000p {vdd} 174100p 0 178000p 0 178100p {vdd} 180000p {vdd}
+ 180100p 0 184000p 0 184100p {vdd} 186000p {vdd} 186100p 0 190000p 0
+ 190100p {vdd} 194000p {vdd} 194100p 0 196000p 0 196100p {vdd} 200000p {vdd}
+ 200100p 0 202000p 0 202100p {vdd} 206000p {vdd} 206100p 0 208000p 0
+ 208100p {vdd} 212000p {vdd} 212100p 0 214000p 0 214100p {vdd} 216000p {vdd}
+ 216100p 0 220000p 0 220100p {vdd} 222000p {vdd} 222100p 0 226000p 0
+ 226100p {vdd} 228000p {vdd} 228100p 0 232000p 0 232100p {vdd} 236000p {vdd}
+ 236100p 0 238000p 0 238100p {vdd} 242000p {vdd} 242100p 0 244000p 0
+ 244100p {vdd} 248000p {vdd} 248100p 0 250000p 0 250100p {vdd} 254000p {vdd}
+ 254100p 0 256000p 0 256100p {vdd} 258000p {vdd} 258100p 0 262000p 0
+ 262100p {vdd} 264000p {vdd} 264100p 0 268000p 0 268100p {vdd} 270000p {vdd}
+ 270100p 0 274000p 0 274100p {vdd} 278000p {vdd} 278100p 0 280000p 0
+ 280100p {vdd} 284000p {vdd} 284100p 0 286000p 0 286100p {vdd} 290000p {vdd}
+ 290100p 0 292000p 0 292100p {vdd} 296000p {vdd} 296100p 0 298000p 0
+ 298100p {vdd} 300000p {vdd} 300100p 0 304000p 0 304100p {vdd} 306000p {vdd}
+ 306100p 0 310000p 0 310100p {vdd} 312000p {vdd} 312100p 0 316000p 0
+ 316100p {vdd} 320000p {vdd} 320100p 0 322000p 0 322100p {vdd} 326000p {vdd}
+ 326100p 0 328000p 0 328100p {vdd} 332000p {vdd} 332100p 0 334000p 0
+ 334100p {vdd} 338000p {vdd} 338100p 0 356000p 0 356100p {vdd} 358000p {vdd}
+ 358100p 0 362000p 0 362100p {vdd} 364000p {vdd} 364100p 0 368000p 0
+ 368100p {vdd} 370000p {vdd} 370100p 0 374000p 0 374100p {vdd} 376000p {vdd}
+ 376100p 0 392000p 0 392100p {vdd} 394000p {vdd} 394100p 0 398000p 0
+ 398100p {vdd} 400000p {vdd} 400100p 0 404000p 0 404100p {vdd} 406000p {vdd}
+ 406100p 0 410000p 0 410100p {vdd} 412000p {vdd} 412100p 0 428000p 0
+ 428100p {vdd} 430000p {vdd} 430100p 0 434000p 0 434100p {vdd} 436000p {vdd}
+ 436100p 0 440000p 0 440100p {vdd} 442000p {vdd} 442100p 0 446000p 0
+ 446100p {vdd} 448000p {vdd} 448100p 0 450000p 0 450100p {vdd} 452000p {vdd}
+ 452100p 0 456000p 0 456100p {vdd} 458000p {vdd} 458100p 0 462000p 0
+ 462100p {vdd} 466000p {vdd} 466100p 0 468000p 0 468100p {vdd} 472000p {vdd}
+ 472100p 0 474000p 0 474100p {vdd} 478000p {vdd} 478100p 0 480000p 0
+ 480100p {vdd} 484000p {vdd} 484100p 0 486000p 0 486100p {vdd} 488000p {vdd}
+ 488100p 0 492000p 0 492100p {vdd} 494000p {vdd} 494100p 0 498000p 0
+ 498100p {vdd} 502000p {vdd} 502100p 0 504000p 0 504100p {vdd} 508000p {vdd}
+ 508100p 0 510000p 0 510100p {vdd} 514000p {vdd} 514100p 0 516000p 0
+ 516100p {vdd} 520000p {vdd} 520100p 0 522000p 0 522100p {vdd} 524000p {vdd}
+ 524100p 0 528000p 0 528100p {vdd} 530000p {vdd} 530100p 0 534000p 0
+ 534100p {vdd} 538000p {vdd} 538100p 0 540000p 0 540100p {vdd} 544000p {vdd}
+ 544100p 0 546000p 0 546100p {vdd} 550000p {vdd} 550100p 0 552000p 0
+ 552100p {vdd} 556000p {vdd} 556100p 0 558000p 0 558100p {vdd} 560000p {vdd}
+ 560100p 0 564000p 0 564100p {vdd} 566000p {vdd} 566100p 0 570000p 0
+ 570100p {vdd} 574000p {vdd} 574100p 0 576000p 0 576100p {vdd} 580000p {vdd}
+ 580100p 0 582000p 0 582100p {vdd} 586000p {vdd} 586100p 0 588000p 0
+ 588100p {vdd} 592000p {vdd} 592100p 0 604000p 0 604100p {vdd} 606000p {vdd}
+ 606100p 0 610000p 0 610100p {vdd} 612000p {vdd} 612100p 0 616000p 0
+ 616100p {vdd} 618000p {vdd} 618100p 0 622000p 0 622100p {vdd} 624000p {vdd}
+ 624100p 0 634000p 0 634100p {vdd} 636000p {vdd} 636100p 0 640000p 0
+ 640100p {vdd} 642000p {vdd} 642100p 0 646000p 0 646100p {vdd} 648000p {vdd}
+ 648100p 0 652000p 0 652100p {vdd} 654000p {vdd} 654100p 0 656000p 0
+ 656100p {vdd} 658000p {vdd} 658100p 0 662000p 0 662100p {vdd} 666000p {vdd}
+ 666100p 0 668000p 0 668100p {vdd} 672000p {vdd} 672100p 0 674000p 0
+ 674100p {vdd} 678000p {vdd} 678100p 0 680000p 0 680100p {vdd} 684000p {vdd}
+ 684100p 0 686000p 0 686100p {vdd} 688000p {vdd} 688100p 0 692000p 0
+ 692100p {vdd} 696000p {vdd} 696100p 0 698000p 0 698100p {vdd} 702000p {vdd}
+ 702100p 0 704000p 0 704100p {vdd} 708000p {vdd} 708100p 0 710000p 0
+ 710100p {vdd} 714000p {vdd} 714100p 0 716000p 0 716100p {vdd} 718000p {vdd}
+ 718100p 0 722000p 0 722100p {vdd} 726000p {vdd} 726100p 0 728000p 0
+ 728100p {vdd} 732000p {vdd} 732100p 0 734000p 0 734100p {vdd} 738000p {vdd}
+ 738100p 0 740000p 0 740100p {vdd} 744000p {vdd} 744100p 0 746000p 0
+ 746100p {vdd} 748000p {vdd} 748100p 0 752000p 0 752100p {vdd} 756000p {vdd}
+ 756100p 0 758000p 0 758100p {vdd} 762000p {vdd} 762100p 0 764000p 0
+ 764100p {vdd} 768000p {vdd} 768100p 0 770000p 0 770100p {vdd} 774000p {vdd}
+ 774100p 0 780000p 0 780100p {vdd} 782000p {vdd} 782100p 0 786000p 0
+ 786100p {vdd} 788000p {vdd} 788100p 0 792000p 0 792100p {vdd} 794000p {vdd}
+ 794100p 0 798000p 0 798100p {vdd} 800000p {vdd} 800100p 0 802000p 0
+ 802100p {vdd} 806000p {vdd} 806100p 0 808000p 0 808100p {vdd} 812000p {vdd}
+ 812100p 0 814000p 0 814100p {vdd} 818000p {vdd} 818100p 0 820000p 0
+ 820100p {vdd} 824000p {vdd} 824100p 0 826000p 0 826100p {vdd} 830000p {vdd}
+ 830100p 0 832000p 0 832100p {vdd} 836000p {vdd} 836100p 0 838000p 0
+ 838100p {vdd} 842000p {vdd} 842100p 0 844000p 0 844100p {vdd} 848000p {vdd}
+ 848100p 0 850000p 0 850100p {vdd} 854000p {vdd} 854100p 0 856000p 0
+ 856100p {vdd} 860000p {vdd} 860100p 0 862000p 0 862100p {vdd} 866000p {vdd}
+ 866100p 0 868000p 0 868100p {vdd} 872000p {vdd} 872100p 0 874000p 0
+ 874100p {vdd} 878000p {vdd} 878100p 0 880000p 0 880100p {vdd} 884000p {vdd}
+ 884100p 0 886000p 0 886100p {vdd} 890000p {vdd} 890100p 0 892000p 0
+ 892100p {vdd} 1024000p {vdd} 1024100p 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0p 0 12000.001p 0 12100.001p {vdd} 14000.001p {vdd} 14100.001p 0 18000.001p 0
+ 18100.001p {vdd} 20000.001p {vdd} 20100.001p 0 36000.001p 0 36100.001p {vdd} 38000.001p {vdd}
+ 38100.001p 0 42000.001p 0 42100.001p {vdd} 44000.001p {vdd} 44100.001p 0 54000.001p 0
+ 54100.001p {vdd} 56000.001p {vdd} 56100.001p 0 60000.001p 0 60100.001p {vdd} 62000.001p {vdd}
+ 62100.001p 0 78000.001p 0 78100.001p {vdd} 80000.001p {vdd} 80100.001p 0 84000.001p 0
+ 84100.001p {vdd} 86000.001p {vdd} 86100.001p 0 88000.001p 0 88100.001p {vdd} 90000.001p {vdd}
+ 90100.001p 0 94000.001p 0 94100.001p {vdd} 98000.001p {vdd} 98100.001p 0 100000.001p 0
+ 100100.001p {vdd} 104000.001p {vdd} 104100.001p 0 106000.001p 0 106100.001p {vdd} 108000.001p {vdd}
+ 108100.001p 0 112000.001p 0 112100.001p {vdd} 114000.001p {vdd} 114100.001p 0 118000.001p 0
+ 118100.001p {vdd} 122000.001p {vdd} 122100.001p 0 124000.001p 0 124100.001p {vdd} 128000.001p {vdd}
+ 128100.001p 0 130000.001p 0 130100.001p {vdd} 132000.001p {vdd} 132100.001p 0 136000.001p 0
+ 136100.001p {vdd} 140000.001p {vdd} 140100.001p 0 142000.001p 0 142100.001p {vdd} 146000.001p {vdd}
+ 146100.001p 0 148000.001p 0 148100.001p {vdd} 150000.001p {vdd} 150100.001p 0 154000.001p 0
+ 154100.001p {vdd} 156000.001p {vdd} 156100.001p 0 160000.001p 0 160100.001p {vdd} 164000.001p {vdd}
+ 164100.001p 0 166000.001p 0 166100.001p {vdd} 170000.001p {vdd} 170100.001p 0 180000.001p 0
+ 180100.001p {vdd} 182000.001p {vdd} 182100.001p 0 186000.001p 0 186100.001p {vdd} 188000.001p {vdd}
+ 188100.001p 0 204000.001p 0 204100.001p {vdd} 206000.001p {vdd} 206100.001p 0 210000.001p 0
+ 210100.001p {vdd} 212000.001p {vdd} 212100.001p 0 222000.001p 0 222100.001p {vdd} 224000.001p {vdd}
+ 224100.001p 0 228000.001p 0 228100.001p {vdd} 230000.001p {vdd} 230100.001p 0 246000.001p 0
+ 246100.001p {vdd} 248000.001p {vdd} 248100.001p 0 252000.001p 0 252100.001p {vdd} 254000.001p {vdd}
+ 254100.001p 0 256000.001p 0 256100.001p {vdd} 258000.001p {vdd} 258100.001p 0 262000.001p 0
+ 262100.001p {vdd} 266000.001p {vdd} 266100.001p 0 268000.001p 0 268100.001p {vdd} 272000.001p {vdd}
+ 272100.001p 0 274000.001p 0 274100.001p {vdd} 276000.001p {vdd} 276100.001p 0 280000.001p 0
+ 280100.001p {vdd} 282000.001p {vdd} 282100.001p 0 286000.001p 0 286100.001p {vdd} 290000.001p {vdd}
+ 290100.001p 0 292000.001p 0 292100.001p {vdd} 296000.001p {vdd} 296100.001p 0 298000.001p 0
+ 298100.001p {vdd} 300000.001p {vdd} 300100.001p 0 304000.001p 0 304100.001p {vdd} 308000.001p {vdd}
+ 308100.001p 0 310000.001p 0 310100.001p {vdd} 314000.001p {vdd} 314100.001p 0 316000.001p 0
+ 316100.001p {vdd} 318000.001p {vdd} 318100.001p 0 322000.001p 0 322100.001p {vdd} 324000.001p {vdd}
+ 324100.001p 0 328000.001p 0 328100.001p {vdd} 332000.001p {vdd} 332100.001p 0 334000.001p 0
+ 334100.001p {vdd} 338000.001p {vdd} 338100.001p 0 344000.001p 0 344100.001p {vdd} 346000.001p {vdd}
+ 346100.001p 0 350000.001p 0 350100.001p {vdd} 352000.001p {vdd} 352100.001p 0 368000.001p 0
+ 368100.001p {vdd} 370000.001p {vdd} 370100.001p 0 374000.001p 0 374100.001p {vdd} 376000.001p {vdd}
+ 376100.001p 0 378000.001p 0 378100.001p {vdd} 382000.001p {vdd} 382100.001p 0 384000.001p 0
+ 384100.001p {vdd} 388000.001p {vdd} 388100.001p 0 390000.001p 0 390100.001p {vdd} 392000.001p {vdd}
+ 392100.001p 0 396000.001p 0 396100.001p {vdd} 398000.001p {vdd} 398100.001p 0 402000.001p 0
+ 402100.001p {vdd} 406000.001p {vdd} 406100.001p 0 408000.001p 0 408100.001p {vdd} 412000.001p {vdd}
+ 412100.001p 0 414000.001p 0 414100.001p {vdd} 418000.001p {vdd} 418100.001p 0 420000.001p 0
+ 420100.001p {vdd} 424000.001p {vdd} 424100.001p 0 426000.001p 0 426100.001p {vdd} 428000.001p {vdd}
+ 428100.001p 0 432000.001p 0 432100.001p {vdd} 434000.001p {vdd} 434100.001p 0 438000.001p 0
+ 438100.001p {vdd} 442000.001p {vdd} 442100.001p 0 444000.001p 0 444100.001p {vdd} 448000.001p {vdd}
+ 448100.001p 0 452000.001p 0 452100.001p {vdd} 454000.001p {vdd} 454100.001p 0 458000.001p 0
+ 458100.001p {vdd} 460000.001p {vdd} 460100.001p 0 476000.001p 0 476100.001p {vdd} 478000.001p {vdd}
+ 478100.001p 0 482000.001p 0 482100.001p {vdd} 484000.001p {vdd} 484100.001p 0 488000.001p 0
+ 488100.001p {vdd} 490000.001p {vdd} 490100.001p 0 494000.001p 0 494100.001p {vdd} 496000.001p {vdd}
+ 496100.001p 0 512000.001p 0 512100.001p {vdd} 514000.001p {vdd} 514100.001p 0 518000.001p 0
+ 518100.001p {vdd} 520000.001p {vdd} 520100.001p 0 522000.001p 0 522100.001p {vdd} 526000.001p {vdd}
+ 526100.001p 0 528000.001p 0 528100.001p {vdd} 532000.001p {vdd} 532100.001p 0 534000.001p 0
+ 534100.001p {vdd} 536000.001p {vdd} 536100.001p 0 540000.001p 0 540100.001p {vdd} 542000.001p {vdd}
+ 542100.001p 0 546000.001p 0 546100.001p {vdd} 550000.001p {vdd} 550100.001p 0 552000.001p 0
+ 552100.001p {vdd} 556000.001p {vdd} 556100.001p 0 558000.001p 0 558100.001p {vdd} 562000.001p {vdd}
+ 562100.001p 0 564000.001p 0 564100.001p {vdd} 568000.001p {vdd} 568100.001p 0 570000.001p 0
+ 570100.001p {vdd} 572000.001p {vdd} 572100.001p 0 576000.001p 0 576100.001p {vdd} 578000.001p {vdd}
+ 578100.001p 0 582000.001p 0 582100.001p {vdd} 586000.001p {vdd} 586100.001p 0 588000.001p 0
+ 588100.001p {vdd} 604000.001p {vdd} 604100.001p 0 606000.001p 0 606100.001p {vdd} 610000.001p {vdd}
+ 610100.001p 0 612000.001p 0 612100.001p {vdd} 634000.001p {vdd} 634100.001p 0 636000.001p 0
+ 636100.001p {vdd} 640000.001p {vdd} 640100.001p 0 642000.001p 0 642100.001p {vdd} 656000.001p {vdd}
+ 656100.001p 0 658000.001p 0 658100.001p {vdd} 662000.001p {vdd} 662100.001p 0 666000.001p 0
+ 666100.001p {vdd} 668000.001p {vdd} 668100.001p 0 672000.001p 0 672100.001p {vdd} 674000.001p {vdd}
+ 674100.001p 0 676000.001p 0 676100.001p {vdd} 680000.001p {vdd} 680100.001p 0 682000.001p 0
+ 682100.001p {vdd} 686000.001p {vdd} 686100.001p 0 688000.001p 0 688100.001p {vdd} 692000.001p {vdd}
+ 692100.001p 0 696000.001p 0 696100.001p {vdd} 698000.001p {vdd} 698100.001p 0 702000.001p 0
+ 702100.001p {vdd} 704000.001p {vdd} 704100.001p 0 706000.001p 0 706100.001p {vdd} 710000.001p {vdd}
+ 710100.001p 0 712000.001p 0 712100.001p {vdd} 724000.001p {vdd} 724100.001p 0 726000.001p 0
+ 726100.001p {vdd} 730000.001p {vdd} 730100.001p 0 732000.001p 0 732100.001p {vdd} 754000.001p {vdd}
+ 754100.001p 0 756000.001p 0 756100.001p {vdd} 760000.001p {vdd} 760100.001p 0 762000.001p 0
+ 762100.001p {vdd} 780000.001p {vdd} 780100.001p 0 782000.001p 0 782100.001p {vdd} 786000.001p {vdd}
+ 786100.001p 0 788000.001p 0 788100.001p {vdd} 802000.001p {vdd} 802100.001p 0 806000.001p 0
+ 806100.001p {vdd} 808000.001p {vdd} 808100.001p 0 812000.001p 0 812100.001p {vdd} 814000.001p {vdd}
+ 814100.001p 0 816000.001p 0 816100.001p {vdd} 820000.001p {vdd} 820100.001p 0 822000.001p 0
+ 822100.001p {vdd} 826000.001p {vdd} 826100.001p 0 830000.001p 0 830100.001p {vdd} 832000.001p {vdd}
+ 832100.001p 0 836000.001p 0 836100.001p {vdd} 838000.001p {vdd} 838100.001p 0 840000.001p 0
+ 840100.001p {vdd} 844000.001p {vdd} 844100.001p 0 846000.001p 0 846100.001p {vdd} 852000.001p {vdd}
+ 852100.001p 0 854000.001p 0 854100.001p {vdd} 858000.001p {vdd} 858100.001p 0 860000.001p 0
+ 860100.001p {vdd} 876000.001p {vdd} 876100.001p 0 878000.001p 0 878100.001p {vdd} 882000.001p {vdd}
+ 882100.001p 0 884000.001p 0 884100.001p {vdd} 896000.001p {vdd} 896100.001p 0 908000.001p 0
+ 908100.001p {vdd} 910000.001p {vdd} 910100.001p 0 914000.001p 0 914100.001p {vdd} 916000.001p {vdd}
+ 916100.001p 0 926000.001p 0 926100.001p {vdd} 928000.001p {vdd} 928100.001p 0 932000.001p 0
+ 932100.001p {vdd} 934000.001p {vdd} 934100.001p 0 936000.001p 0 936100.001p {vdd} 938000.001p {vdd}
+ 938100.001p 0 942000.001p 0 942100.001p {vdd} 946000.001p {vdd} 946100.001p 0 948000.001p 0
+ 948100.001p {vdd} 952000.001p {vdd} 952100.001p 0 954000.001p 0 954100.001p {vdd} 956000.001p {vdd}
+ 956100.001p 0 960000.001p 0 960100.001p {vdd} 964000.001p {vdd} 964100.001p 0 966000.001p 0
+ 966100.001p {vdd} 970000.001p {vdd} 970100.001p 0 976000.001p 0 976100.001p {vdd} 978000.001p {vdd}
+ 978100.001p 0 982000.001p 0 982100.001p {vdd} 984000.001p {vdd} 984100.001p 0 986000.001p 0
+ 986100.001p {vdd} 990000.001p {vdd} 990100.001p 0 992000.001p 0 992100.001p {vdd} 996000.001p {vdd}
+ 996100.001p 0 998000.001p 0 998100.001p {vdd} 1002000.001p {vdd} 1002100.001p 0 1004000.001p 0
+ 1004100.001p {vdd} 1024000.001p {vdd} 1024100.001p 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0p 0 6000.002p 0 6100.002p {vdd} 8000.002p {vdd} 8100.002p 0 18000.002p 0
+ 18100.002p {vdd} 20000.002p {vdd} 20100.002p 0 30000.002p 0 30100.002p {vdd} 32000.002p {vdd}
+ 32100.002p 0 42000.002p 0 42100.002p {vdd} 44000.002p {vdd} 44100.002p 0 46000.002p 0
+ 46100.002p {vdd} 50000.002p {vdd} 50100.002p 0 52000.002p 0 52100.002p {vdd} 54000.002p {vdd}
+ 54100.002p 0 58000.002p 0 58100.002p {vdd} 62000.002p {vdd} 62100.002p 0 64000.002p 0
+ 64100.002p {vdd} 66000.002p {vdd} 66100.002p 0 70000.002p 0 70100.002p {vdd} 74000.002p {vdd}
+ 74100.002p 0 76000.002p 0 76100.002p {vdd} 78000.002p {vdd} 78100.002p 0 82000.002p 0
+ 82100.002p {vdd} 86000.002p {vdd} 86100.002p 0 90000.002p 0 90100.002p {vdd} 92000.002p {vdd}
+ 92100.002p 0 102000.002p 0 102100.002p {vdd} 104000.002p {vdd} 104100.002p 0 114000.002p 0
+ 114100.002p {vdd} 116000.002p {vdd} 116100.002p 0 126000.002p 0 126100.002p {vdd} 128000.002p {vdd}
+ 128100.002p 0 130000.002p 0 130100.002p {vdd} 134000.002p {vdd} 134100.002p 0 136000.002p 0
+ 136100.002p {vdd} 138000.002p {vdd} 138100.002p 0 142000.002p 0 142100.002p {vdd} 146000.002p {vdd}
+ 146100.002p 0 148000.002p 0 148100.002p {vdd} 150000.002p {vdd} 150100.002p 0 154000.002p 0
+ 154100.002p {vdd} 158000.002p {vdd} 158100.002p 0 160000.002p 0 160100.002p {vdd} 162000.002p {vdd}
+ 162100.002p 0 166000.002p 0 166100.002p {vdd} 170000.002p {vdd} 170100.002p 0 174000.002p 0
+ 174100.002p {vdd} 176000.002p {vdd} 176100.002p 0 186000.002p 0 186100.002p {vdd} 188000.002p {vdd}
+ 188100.002p 0 198000.002p 0 198100.002p {vdd} 200000.002p {vdd} 200100.002p 0 210000.002p 0
+ 210100.002p {vdd} 212000.002p {vdd} 212100.002p 0 214000.002p 0 214100.002p {vdd} 218000.002p {vdd}
+ 218100.002p 0 220000.002p 0 220100.002p {vdd} 222000.002p {vdd} 222100.002p 0 226000.002p 0
+ 226100.002p {vdd} 230000.002p {vdd} 230100.002p 0 232000.002p 0 232100.002p {vdd} 234000.002p {vdd}
+ 234100.002p 0 238000.002p 0 238100.002p {vdd} 242000.002p {vdd} 242100.002p 0 244000.002p 0
+ 244100.002p {vdd} 246000.002p {vdd} 246100.002p 0 250000.002p 0 250100.002p {vdd} 254000.002p {vdd}
+ 254100.002p 0 258000.002p 0 258100.002p {vdd} 260000.002p {vdd} 260100.002p 0 270000.002p 0
+ 270100.002p {vdd} 272000.002p {vdd} 272100.002p 0 282000.002p 0 282100.002p {vdd} 284000.002p {vdd}
+ 284100.002p 0 294000.002p 0 294100.002p {vdd} 296000.002p {vdd} 296100.002p 0 298000.002p 0
+ 298100.002p {vdd} 302000.002p {vdd} 302100.002p 0 304000.002p 0 304100.002p {vdd} 306000.002p {vdd}
+ 306100.002p 0 310000.002p 0 310100.002p {vdd} 314000.002p {vdd} 314100.002p 0 316000.002p 0
+ 316100.002p {vdd} 318000.002p {vdd} 318100.002p 0 322000.002p 0 322100.002p {vdd} 326000.002p {vdd}
+ 326100.002p 0 328000.002p 0 328100.002p {vdd} 330000.002p {vdd} 330100.002p 0 334000.002p 0
+ 334100.002p {vdd} 344000.002p {vdd} 344100.002p 0 346000.002p 0 346100.002p {vdd} 356000.002p {vdd}
+ 356100.002p 0 358000.002p 0 358100.002p {vdd} 368000.002p {vdd} 368100.002p 0 370000.002p 0
+ 370100.002p {vdd} 378000.002p {vdd} 378100.002p 0 382000.002p 0 382100.002p {vdd} 384000.002p {vdd}
+ 384100.002p 0 386000.002p 0 386100.002p {vdd} 390000.002p {vdd} 390100.002p 0 394000.002p 0
+ 394100.002p {vdd} 396000.002p {vdd} 396100.002p 0 398000.002p 0 398100.002p {vdd} 402000.002p {vdd}
+ 402100.002p 0 406000.002p 0 406100.002p {vdd} 408000.002p {vdd} 408100.002p 0 410000.002p 0
+ 410100.002p {vdd} 416000.002p {vdd} 416100.002p 0 418000.002p 0 418100.002p {vdd} 428000.002p {vdd}
+ 428100.002p 0 430000.002p 0 430100.002p {vdd} 440000.002p {vdd} 440100.002p 0 442000.002p 0
+ 442100.002p {vdd} 450000.002p {vdd} 450100.002p 0 454000.002p 0 454100.002p {vdd} 456000.002p {vdd}
+ 456100.002p 0 458000.002p 0 458100.002p {vdd} 462000.002p {vdd} 462100.002p 0 466000.002p 0
+ 466100.002p {vdd} 468000.002p {vdd} 468100.002p 0 470000.002p 0 470100.002p {vdd} 474000.002p {vdd}
+ 474100.002p 0 478000.002p 0 478100.002p {vdd} 480000.002p {vdd} 480100.002p 0 482000.002p 0
+ 482100.002p {vdd} 488000.002p {vdd} 488100.002p 0 490000.002p 0 490100.002p {vdd} 500000.002p {vdd}
+ 500100.002p 0 502000.002p 0 502100.002p {vdd} 512000.002p {vdd} 512100.002p 0 514000.002p 0
+ 514100.002p {vdd} 522000.002p {vdd} 522100.002p 0 526000.002p 0 526100.002p {vdd} 528000.002p {vdd}
+ 528100.002p 0 530000.002p 0 530100.002p {vdd} 534000.002p {vdd} 534100.002p 0 538000.002p 0
+ 538100.002p {vdd} 540000.002p {vdd} 540100.002p 0 542000.002p 0 542100.002p {vdd} 546000.002p {vdd}
+ 546100.002p 0 550000.002p 0 550100.002p {vdd} 552000.002p {vdd} 552100.002p 0 554000.002p 0
+ 554100.002p {vdd} 560000.002p {vdd} 560100.002p 0 562000.002p 0 562100.002p {vdd} 572000.002p {vdd}
+ 572100.002p 0 574000.002p 0 574100.002p {vdd} 584000.002p {vdd} 584100.002p 0 586000.002p 0
+ 586100.002p {vdd} 592000.002p {vdd} 592100.002p 0 598000.002p 0 598100.002p {vdd} 600000.002p {vdd}
+ 600100.002p 0 610000.002p 0 610100.002p {vdd} 612000.002p {vdd} 612100.002p 0 622000.002p 0
+ 622100.002p {vdd} 624000.002p {vdd} 624100.002p 0 626000.002p 0 626100.002p {vdd} 630000.002p {vdd}
+ 630100.002p 0 632000.002p 0 632100.002p {vdd} 634000.002p {vdd} 634100.002p 0 638000.002p 0
+ 638100.002p {vdd} 642000.002p {vdd} 642100.002p 0 644000.002p 0 644100.002p {vdd} 646000.002p {vdd}
+ 646100.002p 0 650000.002p 0 650100.002p {vdd} 654000.002p {vdd} 654100.002p 0 658000.002p 0
+ 658100.002p {vdd} 660000.002p {vdd} 660100.002p 0 670000.002p 0 670100.002p {vdd} 672000.002p {vdd}
+ 672100.002p 0 682000.002p 0 682100.002p {vdd} 684000.002p {vdd} 684100.002p 0 686000.002p 0
+ 686100.002p {vdd} 690000.002p {vdd} 690100.002p 0 692000.002p 0 692100.002p {vdd} 694000.002p {vdd}
+ 694100.002p 0 698000.002p 0 698100.002p {vdd} 702000.002p {vdd} 702100.002p 0 704000.002p 0
+ 704100.002p {vdd} 706000.002p {vdd} 706100.002p 0 710000.002p 0 710100.002p {vdd} 714000.002p {vdd}
+ 714100.002p 0 718000.002p 0 718100.002p {vdd} 720000.002p {vdd} 720100.002p 0 730000.002p 0
+ 730100.002p {vdd} 732000.002p {vdd} 732100.002p 0 742000.002p 0 742100.002p {vdd} 744000.002p {vdd}
+ 744100.002p 0 746000.002p 0 746100.002p {vdd} 750000.002p {vdd} 750100.002p 0 752000.002p 0
+ 752100.002p {vdd} 754000.002p {vdd} 754100.002p 0 758000.002p 0 758100.002p {vdd} 762000.002p {vdd}
+ 762100.002p 0 764000.002p 0 764100.002p {vdd} 766000.002p {vdd} 766100.002p 0 770000.002p 0
+ 770100.002p {vdd} 780000.002p {vdd} 780100.002p 0 782000.002p 0 782100.002p {vdd} 792000.002p {vdd}
+ 792100.002p 0 794000.002p 0 794100.002p {vdd} 802000.002p {vdd} 802100.002p 0 806000.002p 0
+ 806100.002p {vdd} 808000.002p {vdd} 808100.002p 0 810000.002p 0 810100.002p {vdd} 814000.002p {vdd}
+ 814100.002p 0 818000.002p 0 818100.002p {vdd} 820000.002p {vdd} 820100.002p 0 822000.002p 0
+ 822100.002p {vdd} 828000.002p {vdd} 828100.002p 0 830000.002p 0 830100.002p {vdd} 840000.002p {vdd}
+ 840100.002p 0 842000.002p 0 842100.002p {vdd} 850000.002p {vdd} 850100.002p 0 854000.002p 0
+ 854100.002p {vdd} 856000.002p {vdd} 856100.002p 0 858000.002p 0 858100.002p {vdd} 862000.002p {vdd}
+ 862100.002p 0 866000.002p 0 866100.002p {vdd} 868000.002p {vdd} 868100.002p 0 870000.002p 0
+ 870100.002p {vdd} 876000.002p {vdd} 876100.002p 0 878000.002p 0 878100.002p {vdd} 888000.002p {vdd}
+ 888100.002p 0 890000.002p 0 890100.002p {vdd} 896000.002p {vdd} 896100.002p 0 902000.002p 0
+ 902100.002p {vdd} 904000.002p {vdd} 904100.002p 0 914000.002p 0 914100.002p {vdd} 916000.002p {vdd}
+ 916100.002p 0 918000.002p 0 918100.002p {vdd} 922000.002p {vdd} 922100.002p 0 924000.002p 0
+ 924100.002p {vdd} 926000.002p {vdd} 926100.002p 0 930000.002p 0 930100.002p {vdd} 934000.002p {vdd}
+ 934100.002p 0 938000.002p 0 938100.002p {vdd} 940000.002p {vdd} 940100.002p 0 950000.002p 0
+ 950100.002p {vdd} 952000.002p {vdd} 952100.002p 0 954000.002p 0 954100.002p {vdd} 958000.002p {vdd}
+ 958100.002p 0 960000.002p 0 960100.002p {vdd} 962000.002p {vdd} 962100.002p 0 966000.002p 0
+ 966100.002p {vdd} 976000.002p {vdd} 976100.002p 0 978000.002p 0 978100.002p {vdd} 986000.002p {vdd}
+ 986100.002p 0 990000.002p 0 990100.002p {vdd} 992000.002p {vdd} 992100.002p 0 994000.002p 0
+ 994100.002p {vdd} 1000000.002p {vdd} 1000100.002p 0 1002000.002p 0 1002100.002p {vdd} 1008000.002p {vdd}
+ 1008100.002p 0 1014000.002p 0 1014100.002p {vdd} 1016000.002p {vdd} 1016100.002p 0 1018000.002p 0
+ 1018100.002p {vdd} 1024000.002p {vdd} 1024100.002p 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* adder and its loads
xdut a b ci s co vdut 0 ember_famir_1
xload_s s 0 latch_q_s vbench 0 ember_latp_1
cwire_s s 0 2f
xload_co co 0 latch_q_co vbench 0 ember_latp_1
cwire_co co 0 2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
tran 5p 1028n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
echo "pattern done"
.endc
.end
