* THEX playback header whose model file does not exist beside it
.include missing_model.lib
.temp 27
