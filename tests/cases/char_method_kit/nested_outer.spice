* A whole file: a model outside any block, and an include of its own
.model outer_model r
.include "nested/inner.spice"
