* cg_stage, extracted by Magic
* cas_stage, extracted by Magic
* sf_buffer
