pub mod cells;
pub mod characterise;
pub mod circuit;
pub mod compile;
pub mod geom;
pub mod rules;
pub mod study;
pub mod write;
