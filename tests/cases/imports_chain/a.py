from . import b, c
