library (bidrom_tt) {
  /* layout build/layout/bidrom.gds */
}
