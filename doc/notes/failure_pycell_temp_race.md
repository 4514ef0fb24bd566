# Failure: layout builds at once break each other

## 1 What was seen

In `signoff run signoff/dda.toml -j 2` the two planted layout faults were built at the same time. One build stopped while importing the kit's PCell library with `FileNotFoundError: /tmp/via_stack_code_pre.py`, so that fault counted as a failed build instead of a catch.

## 2 Cause and fix

The SG13G2 PCell library preprocesses its via_stack module into a file of fixed name in Python's temporary folder, imports it and deletes it. A second build that starts meanwhile reads or deletes the same file. The layout script now sets a temporary folder of its own before it imports the library and removes that folder on exit. Four builds started together then wrote the same layout.
