library (avrow_nokit) {
  delay_model : table_lookup;
  cell (av_tiehi) {
    area : 5.4432;
