from char.characterise import areas_of, _hidden
