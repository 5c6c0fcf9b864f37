/* Liberty whose cell group is never closed */
library (broken) {
  time_unit : "1ns";
  cell (ember_inv_1) {
    area : 4.8384;
