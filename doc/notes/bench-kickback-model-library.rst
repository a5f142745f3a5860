Transistor kickback runs needing the compiled model
===================================================

With the compiled model listed under the spice osdi key of the kickback
configuration, every transistor run stopped with "there is no file
build/model/invref.osdi" while the model was not built, although those decks
never use it.

The transistor sequences (tools/kickback.toml) and the model sequences
(tools/kickback_model.toml) now have a configuration each, and only the
second loads the model.
