model deck with a variable left unset
.include $NOTSET/parts.inc
.end
