from imports_three.a import name
