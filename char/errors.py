class CharacterisationError(RuntimeError):
    pass
