from .c import name
