library (latin) {
  comment : "50 µm";
}
