# OpenVAF crashes on a function call inside a case branch

Compiling the gate model failed with an internal panic ("attempted to read undefined value")
when a branch of its `case` on the gate type called an analog function. The same call compiles
before the `case`. The gate model now computes every input level ahead of the `case` and only
picks among the results inside it.
