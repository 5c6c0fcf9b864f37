.. Written by `make adders` (python -m ember.views.adders) from the results of make benches; do not edit.

Figures at tt
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ember_fadb_1
     - ember_famir_1
     - ember_famir_plain
     - kit adder netlist
   * - Area (um2)
     - 45.16
     - 51.61
     - 45.16
     - 50.80
   * - Sites
     - 28
     - 32
     - 28
     - 28
   * - Transistors
     - 24
     - 32
     - 28
     - 32
   * - Largest S delay (ps)
     - 465.9
     - 360.7
     - 343.2
     - 222.3
   * - Largest CO delay (ps)
     - 388.9
     - 341.0
     - 264.9
     - 193.7
   * - Gap, one-state bound (ps)
     - 223.5
     - 75.8
     - 129.6
     - 117.2
   * - Jitter (ps)
     - 354.5
     - 203.9
     - 207.9
     - 151.5
   * - Power (uW)
     - 13.46
     - 11.53
     - 10.64
     - 16.34
   * - Power-delay product (fJ)
     - 6.27
     - 4.16
     - 3.65
     - 3.63
   * - Largest S delay set by
     - 010 to 110, S 465.9 ps after 001 (step 202)
     - 100 to 000, S 360.7 ps after 111 (step 160)
     - 100 to 110, S 343.2 ps after 111 (step 468)
     - 111 to 101, S 222.3 ps after 000 (step 162)
   * - Largest CO delay set by
     - 101 to 001, CO 388.9 ps after 101 (step 254)
     - 110 to 010, CO 341.0 ps after 110 (step 369)
     - 111 to 010, CO 264.9 ps after 110 (step 372)
     - 000 to 101, CO 193.7 ps after 001 (step 110)
   * - Gap set by
     - 110 to 010, S 435.7 ps after 000 (step 132) against CO 212.2 ps after 000 (step 132)
     - 100 to 110, S 344.7 ps after 111 (step 468) against CO 268.9 ps after 111 (step 468)
     - 001 to 110, S 333.8 ps after 010 (step 264) against CO 204.2 ps after 111 (step 261)
     - 010 to 111, S 208.4 ps after 011 (step 376) against CO 91.3 ps after 110 (step 385)
   * - Jitter set by
     - 010 to 110, S 465.9 ps after 001 (step 202) against 000 to 111, S 111.4 ps after 111 (step 149)
     - 100 to 000, S 360.7 ps after 111 (step 160) against 000 to 111, S 156.8 ps after 001 (step 152)
     - 100 to 110, S 343.2 ps after 111 (step 468) against 000 to 111, S 135.3 ps after 010 (step 155)
     - 111 to 101, S 222.3 ps after 000 (step 162) against 010 to 101, S 70.8 ps after 101 (step 352)
   * - Run
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d

Figures at ss
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ember_fadb_1
     - ember_famir_1
     - ember_famir_plain
     - kit adder netlist
   * - Area (um2)
     - 45.16
     - 51.61
     - 45.16
     - 50.80
   * - Sites
     - 28
     - 32
     - 28
     - 28
   * - Transistors
     - 24
     - 32
     - 28
     - 32
   * - Largest S delay (ps)
     - 894.7
     - 594.1
     - 572.1
     - 358.1
   * - Largest CO delay (ps)
     - 646.5
     - 567.2
     - 441.2
     - 306.6
   * - Gap, one-state bound (ps)
     - 354.7
     - 128.0
     - 217.7
     - 192.8
   * - Jitter (ps)
     - 708.9
     - 331.3
     - 347.8
     - 243.7
   * - Power (uW)
     - 10.84
     - 9.30
     - 8.57
     - 13.05
   * - Power-delay product (fJ)
     - 9.70
     - 5.53
     - 4.90
     - 4.67
   * - Largest S delay set by
     - 010 to 110, S 894.7 ps after 001 (step 202)
     - 100 to 000, S 594.1 ps after 111 (step 160)
     - 100 to 110, S 572.1 ps after 111 (step 468)
     - 111 to 101, S 358.1 ps after 000 (step 162)
   * - Largest CO delay set by
     - 101 to 001, CO 646.5 ps after 101 (step 254)
     - 110 to 010, CO 567.2 ps after 110 (step 369)
     - 111 to 010, CO 441.2 ps after 110 (step 372)
     - 000 to 101, CO 306.6 ps after 001 (step 110)
   * - Gap set by
     - 100 to 110, S 887.1 ps after 100 (step 454) against CO 532.3 ps after 110 (step 474)
     - 100 to 110, S 574.4 ps after 111 (step 468) against CO 446.4 ps after 111 (step 468)
     - 001 to 110, S 556.2 ps after 010 (step 264) against CO 338.6 ps after 111 (step 261)
     - 010 to 111, S 336.3 ps after 011 (step 376) against CO 143.5 ps after 110 (step 385)
   * - Jitter set by
     - 010 to 110, S 894.7 ps after 001 (step 202) against 000 to 111, S 185.7 ps after 111 (step 149)
     - 100 to 000, S 594.1 ps after 111 (step 160) against 000 to 111, S 262.8 ps after 001 (step 152)
     - 100 to 110, S 572.1 ps after 111 (step 468) against 000 to 111, S 224.3 ps after 010 (step 155)
     - 111 to 101, S 358.1 ps after 000 (step 162) against 010 to 101, S 114.4 ps after 101 (step 352)
   * - Run
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d
     - ``make benches`` of commit cdf1a9d
