import compare.hd
