.. ------------------------------------------------------------------------------
.. model_deck_parameter_order.rst : corner supply lost in the model's decks
.. ------------------------------------------------------------------------------

Corner supply lost in the model's decks
=======================================

The model benches build their own decks from signoff's header and the project's deck text. The first model_agreement decks put the header's ``.param`` lines first, so the harness's own ``dvdd=1.2`` came later and won, and the slow and fast runs simulated DVDD at 1.2 V. ngspice keeps the last definition of a parameter. The typical run was unaffected, because its DVDD is 1.2 V as well.

python/araleap/model.py now repeats the corner's parameters just before ``.end``, as signoff does in its own decks, and a test in tests/test_model.py checks that they come last. The model_agreement figures of the README come from runs made after the fix.
