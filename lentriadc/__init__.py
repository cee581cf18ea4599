"""Analysis and bench scripts of the lentriadc converter."""
