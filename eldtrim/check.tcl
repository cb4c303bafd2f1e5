package provide eldtrim::check 0.1
namespace eval ::eldtrim::check {}
proc ::eldtrim::check::main {arguments} { error "not written" }
