* ------------------------------------------------------------------
* standin_models.lib: empty tt section for behavioural stand-ins
* ------------------------------------------------------------------

.lib tt
.endl tt
