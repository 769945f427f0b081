use crate::deck;
// ÿş
