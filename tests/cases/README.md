# Test cases

Inputs that the project writes for its own tests are kept here, each with the generator that wrote it where it is generated.
