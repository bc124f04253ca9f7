from .a import name
