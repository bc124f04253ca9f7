from .b import name
