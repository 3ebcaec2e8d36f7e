.. ----------------------------------------------------------------------------
.. failures.rst  design failures with their causes and fixes
.. ----------------------------------------------------------------------------

Design failures
===============

Each block keeps its own notes. Every entry gives what failed, its cause and
the fix, and every attempt at a missed limit says what was changed and what it
gave.

